# henbias

henbias is a programmable bias current generator for a duty-cycled image sensor, on SKY130
at 1.8 V. A 14-bit code sets the current that a minimum-length nfet_01v8 sinks, code x
Im/16384 with Im = 1 uA, down to 61 pA. The output device's source sits on a shifted rail
VSN, held near 300 mV by a shunt regulator whose only capacitors are on-chip MIM, so its gate
can be driven below its source and the current can go below the device's own off current.
With no off-chip capacitor the generator can be powered down between frames and woken
within microseconds.

```
            im_spl              ib, ib2 (code x Im/16384; about Im during boost)
 hb_master -------> hb_splitter --------------------------+
   |  Widlar PTAT Im,   R-2R ladder, code switches,        |
   |  start-up, timer   OUT mirror, boost join             v
   |                                   +------------------------------------------+
   | im_p, im_n, boost, raise,         | hb_core (drawn)                          |
   | sleep                             |                                          |
   +---------------------------------->|  hb_ref --vnref--> hb_reg --> VSN (MIM)  |--VSN
                    <------ ready -----|                     |                    |
                                       |  hb_buf: replica, cascode driven by a    |--VBIAS--> hb_outn
                                       |  gain of 5 on VDREF - d, servo level     |<--VDREF   (drain 0.9 V)
                                       |  shift, width-switched follower          |
                                       +------------------------------------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 to 70 C |
| PD | in | 1 powers the generator down and clamps VBIAS weakly to VSS |
| SSEN | in | 1 regulates VSN to vnref (shifted source); 0 ties VSN to VSS |
| CODE0 to CODE13 | in | output current code x Im/16384, CODE13 the most significant bit |
| VDREF | in | drain voltage of the biased devices; the replica drain is held at it; sinks a copy of the code current |
| VBIAS | out | gate voltage for hb_outn devices whose source is on VSN |
| VSN | inout | shifted source rail; load current flows into it |

Digital inputs are CMOS levels from VDD.

## Cells

| Cell | File | Contents |
|---|---|---|
| hb_master | cells/hb_master.spice | Widlar PTAT Im with res_high_po, start-up, power-down, and the wake sequence: power-on hold (SLEEP), boost timer, raise timer |
| hb_splitter | cells/hb_splitter.spice, typed out by cells/hb_splitter.py | 14-bit MOS R-2R ladder, lvt code switches, OUT mirror, boost join with taper |
| hb_ref | cells/hb_ref.spice | split-gate reference vnref |
| hb_reg | cells/hb_reg.spice | 5T OTA with a common-centroid input quad, shunt, holdup, MIM Miller and rail units, latched READY, SSEN sampled at wake |
| hb_buf | cells/hb_buf.spice | replica, driven cascode at VDREF, servo level shift, width-switched follower, presets and clamp |
| hb_core | cells/hb_core.spice, drawn by layout/hb_core.py | hb_ref, hb_reg and hb_buf with the core's bias lines |
| hb_outn | cells/hb_outn.spice | the output device, 620 fingers of 5 um by 0.15 um |
| henbias | cells/henbias.spice | top level |

The wake runs in this order. PD falls (or, on a supply ramp with PD low, VDD passes about
1.5 V), the master starts, and SLEEP falls once Im flows. SLEEP releases the splitter and the
core, the regulator charges VSN with a raised holdup, and READY rises when VSN is within
25 mV of vnref. READY releases VBIAS and starts BOOST, about 1 us (1.3 us at ss_cold), during
which the splitter delivers about Im. RAISE keeps the OTA tail raised for about 1 us after
BOOST.

SSEN is sampled at wake. A change from 1 to 0 while awake is ignored until the next PD; a
change from 0 to 1 takes effect at once, and the output then needs a new PD cycle.

## Results

Every figure below is from the schematic (no drawn or extracted layout yet) at the typical
corner tt, 1.8 V, 27 C, from one run of all nine benches, `signoff sim signoff/henbias.toml
wake startup reg_ac reg_load reg_step buf_ac accuracy ssen reg_release --corner tt`, on the
netlists and benches of commit 1e42b8b; the benches are unchanged since, and so are the
netlists but for m=1 and mult=1 now written on every device of hb_reg; wake, reg_ac and
reg_release rerun at tt after that change gave the same figures. The table was typed out
from that run's logs by `python3 doc/results.py`. Where a row is taken at several points,
the figure is the one nearest its limit, and the column Where names its point; mismatch_cv
is the spread of 30 Monte Carlo samples. The last rows are the project's own, from the
second review of the plan. The other corners have not been judged in this table: at ss_cold
no bench converges yet, and at ff_hot the buffer falls into a false state at codes 16 to
4096 (see doc/notes.rst).

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_tt | -15 to 15 % | -0.3637 % | tt | met |
| function | -15 to 15 % | -0.3637 % | tt | met |
| wake_time | at most 10 us | 20 us | tt | missed |
| startup_ramp | -15 to 15 % | -92.46 % | tt | missed |
| reg_pm | at least 50 deg | 68.36 deg | tt_iload_1n | met |
| reg_load | -3 to 3 mV | 0.82 mV | tt | met |
| reg_step | at most 5 us | 1.538 us | tt | met |
| buf_pm | at least 45 deg | 57.11 deg | tt_code_16 | met |
| accuracy | -15 to 15 % | -3.76 % | tt_code_8191 | met |
| ssen_code1 | 0.5 to 2 | 273.8 | tt_temp_0 | missed |
| ssen_below_off | at least 10 | 19.39 | tt_temp_27 | met |
| mismatch_cv | at most 0.1 | 0.06775 | tt_code_64 | met |
| supply_active | at most 20 uA | 10.18 uA | tt | met |
| model_wake | -20 to 20 % | no value | tt | not measured |
| model_accuracy | at most 15 % | no value | tt | not measured |
| ssen_code1_hot | 0.5 to 2 | 5.131 | tt_temp_70 | missed (stretch) |
| supply_pd | at most 20 nA | 0.7127 nA | tt | met (stretch) |
| function_ssen_off | -15 to 15 % | 43.11 % | tt_ssen_0 | missed |
| startup_ssen_off | -15 to 15 % | -72.9 % | tt_ssen_0 | missed |
| ready_held | at least 0.9 | 1 | tt | met |

The rows that are not met, and every part not built yet, are listed with their reasons in
signoff/pending, which `make test` prints. doc/design_review.rst tracks the findings of the
plan's review, and doc/notes.rst the device runs, design failures and bench times.

## Tools and commands

henbias needs the chip machine's tools: ngspice 45, the SKY130 kit under PDK_ROOT, magic and
netgen, and `signoff`, the project's sign-off command, which judges every row of the
specification on the benches at each corner. Only a run whose last line reads SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. Python
3.11 with numpy, scipy, matplotlib and pytest is installed from the Python registry by the
Makefile where missing.

| Command | What it does |
|---|---|
| `make` | installs what is missing and runs the wake bench at tt, printing its figures |
| `make layout` | draws hb_core into build/layout/hb_core.gds with Magic's device generators |
| `make test` | what CI runs: the pytest tests, the pending list, and `signoff run` on signoff/henbias.toml and signoff/hb_core.toml, failing on SIGNOFF FAIL or ERROR |
| `make sim BENCH=accuracy CORNER=ss_cold` | one bench at one corner; an unknown bench or corner stops with an error |
| `python3 doc/results.py build/signoff/henbias/spec --corner tt --corner ss_cold --corner ff_hot` | the results table above, from the run logs of the last signoff run |

Benches are plain ngspice decks in benches/, one for each bench of the configuration, with
shared stimulus in benches/drive.inc. Every run uses gmin = 1e-15 and gear integration
(signoff/henbias.toml).
