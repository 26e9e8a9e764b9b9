CONFIG := signoff/henbias.toml
BENCHES := $(shell awk '/^\[\[bench\]\]/ {b = 1; next} b && /^name/ {gsub(/"/, "", $$3); print $$3; b = 0}' $(CONFIG))
CORNERS := $(shell awk '/^\[\[corner\]\]/ {c = 1; next} c && /^name/ {gsub(/"/, "", $$3); print $$3; c = 0}' signoff/henbias.limits.toml)
PYTHON ?= python3
PYPKGS := numpy scipy matplotlib pytest

.PHONY: all deps cells sim test pytest signoff pending clean

GENERATED := cells/hb_splitter.spice

all: deps cells
	signoff sim $(CONFIG) wake --corner tt

deps:
	@for tool in ngspice signoff magic netgen; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH; the chip machine provides it"; exit 1; }; \
	done
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q $(PYPKGS)

sim: deps cells
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; \
	  *) echo "error: unknown bench '$(BENCH)'; benches: $(BENCHES)"; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: unknown corner '$(CORNER)'; corners: $(CORNERS)"; exit 2;; esac
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

cells:
	@for script in $(GENERATED:.spice=.py); do $(PYTHON) $$script || exit 1; done

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps cells
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: pytest pending
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
