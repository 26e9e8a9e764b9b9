CONFIG := signoff/henbias.toml
BENCHES := $(shell awk '/^\[\[bench\]\]/ {b = 1; next} b && /^name/ {gsub(/"/, "", $$3); print $$3; b = 0}' $(CONFIG))
CORNERS := $(shell awk '/^\[\[corner\]\]/ {c = 1; next} c && /^name/ {gsub(/"/, "", $$3); print $$3; c = 0}' signoff/henbias.limits.toml $(CONFIG))
PYTHON ?= python3
PYPKGS := numpy scipy matplotlib pytest

.PHONY: all deps cells layout merged sim test pytest signoff pending clean

GENERATED := cells/hb_splitter.spice

all: deps cells
	signoff sim $(CONFIG) wake --corner tt

deps:
	@for tool in ngspice signoff magic netgen; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH; the chip machine provides it"; exit 1; }; \
	done
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q $(PYPKGS)

sim: deps cells layout
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; \
	  *) echo "error: unknown bench '$(BENCH)'; benches: $(BENCHES)"; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: unknown corner '$(CORNER)'; corners: $(CORNERS)"; exit 2;; esac
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

cells:
	@for script in $(GENERATED:.spice=.py); do $(PYTHON) $$script || exit 1; done

layout: build/layout/hb_core.gds merged

build/layout/hb_core.gds: layout/hb_core.py cells/hb_core.spice cells/hb_ref.spice cells/hb_reg.spice cells/hb_buf.spice
	$(PYTHON) layout/hb_core.py

merged: build/merged/hb_core.spice

# with the extracted key emptied (-D merged=) signoff writes magic's own netlist
build/magic/hb_core.spice: build/layout/hb_core.gds signoff/hb_core.toml
	signoff extract -D merged= --to build/magic signoff/hb_core.toml hb_core

build/merged/hb_core.spice: build/magic/hb_core.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps cells layout
	signoff run $(CONFIG)
	signoff run signoff/hb_core.toml

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: pytest pending
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
