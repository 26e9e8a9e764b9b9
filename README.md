# henbias

henbias is a programmable bias current generator for a duty-cycled image sensor, on SKY130
at 1.8 V. A 14-bit code sets the current that a minimum-length nfet_01v8 sinks, code x
Im/16384 with Im = 1 uA, down to 61 pA. The output device's source sits on a shifted rail
VSN, held near 300 mV by a shunt regulator whose only capacitors are on-chip MIM, so its gate
can be driven below its source and the current can go below the device's own off current.
With no off-chip capacitor the generator can be powered down between frames and woken
within microseconds at code 1024; lower codes take longer, because the buffer loop slows
with the code current.

```
            im_spl              ib, ib2 (code x Im/16384; about Im during boost)
 hb_master -------> hb_splitter --------------------------+
   |  Widlar PTAT Im,   R-2R ladder, code switches,        |
   |  start-up, timer   OUT mirror, boost steering         v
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
| SSEN | in | 1 regulates VSN to vnref (shifted source); 0 ties VSN to VSS, and the output then cannot go below the output device's own off current, which at 70 C lies far above the low codes, so the low end of the code range is lost in that mode. Every row of the specification is taken with SSEN at 1 |
| CODE0 to CODE13 | in | output current code x Im/16384, CODE13 the most significant bit |
| VDREF | in | drain voltage of the biased devices; the replica drain is held at it; sinks a copy of the code current |
| VBIAS | out | gate voltage for hb_outn devices whose source is on VSN |
| VSN | inout | shifted source rail; load current flows into it |

Digital inputs are CMOS levels from VDD.

## Cells

| Cell | File | Contents |
|---|---|---|
| hb_master | cells/hb_master.spice | Widlar PTAT Im with res_high_po, start-up, power-down, and the wake sequence: power-on hold (SLEEP), boost timer, raise timer |
| hb_splitter | cells/hb_splitter.spice, typed out by cells/hb_splitter.py | 14-bit MOS R-2R ladder, lvt pfet code switches on cascoded OUT and DUMP lines, DUMP servo, ladder replica, OUT mirror; BOOST steers every leg to OUT |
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

Every figure in the table is from the schematic, from one whole run, `signoff run
signoff/henbias.toml`, on the cells of commit 68980fe; the table was typed out from that
run's logs by `python3 doc/results.py build/signoff/henbias/spec --corner tt --corner ss_cold
--corner ff_hot`, and the status of the two rows with SSEN at 0 adds what their reading time
leaves out. Each row gives its worst figure over the three corners and the run folder
it came from; mismatch_cv is the spread of 30 Monte Carlo samples at tt. The row
buf_pm_codes was added after that run; its figure, 33.6 deg at ff_hot and code 2047, is from
`signoff sim signoff/henbias.toml buf_ac --at code=2047,4095,8191` on the same cells.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_tt | -15 to 15 % | 0.7906 % | tt | met |
| function | -15 to 15 % | 0.7906 % | tt | met |
| wake_time | at most 10 us | 10.76 us | ss_cold | missed |
| startup_ramp | -15 to 15 % | 0.786 % | ff_hot | met |
| reg_pm | at least 50 deg | 56.65 deg | ff_hot_iload_1n | met |
| reg_load | -3 to 3 mV | 0.8642 mV | ss_cold | met |
| reg_step | at most 5 us | 2.212 us | ss_cold | met |
| buf_pm | at least 45 deg | 45.87 deg | ff_hot_code_1024 | met |
| accuracy | -15 to 15 % | 8.368 % | ff_hot_code_16 | met |
| ssen_code1 | 0.5 to 2 | 486.7 | ss_cold_temp_27 | missed |
| ssen_below_off | at least 10 | 20.31 | tt_temp_27 | met |
| mismatch_cv | at most 0.1 | 0.07086 | tt_code_64 | met |
| supply_active | at most 20 uA | 13.18 uA | tt | met |
| model_wake | -20 to 20 % | no value | tt, ss_cold, ff_hot | not measured |
| model_accuracy | at most 15 % | no value | tt, ss_cold, ff_hot | not measured |
| ssen_code1_hot | 0.5 to 2 | 5.772 | ss_cold_temp_70 | missed (stretch) |
| supply_pd | at most 20 nA | 20.57 nA | ff_hot | missed (stretch) |
| function_ssen_off | -15 to 15 % | 5.088 % | ff_hot_ssen_0 | met at the bench's reading time, failing once settled |
| startup_ssen_off | -15 to 15 % | 4.284 % | ff_hot_ssen_0 | met at the bench's reading time, failing once settled |
| ready_held | at least 0.9 | 1 | ff_hot | met |
| buf_ugf_1024 | at least 100 kHz | 107.5 kHz | ss_cold_code_1024 | met |
| buf_pm_boost | at least 45 deg | 47.52 deg | ff_hot_boost_1_code_1024 | met |
| boost_error | -20 to 20 % | -13.29 % | ss_cold | met |
| wake_op | -1 to 1 % | -0.09575 % | tt | met |
| ssen_awake | at most 1 % | 3.187e-05 % | tt | met |
| switch_overdrive | at least 0.3 V | 0.3969 V | ss_cold_code_8191 | met |
| buf_pm_codes | at least 45 deg | 33.64 deg | ff_hot_code_2047 | missed |

Three operating points of that run needed ngspice's transient fallback, so their figures do
not show the circuit's DC state: accuracy at ss_cold and code 8191 (−1.02%), buf_ac at
ss_cold and code 16383, and ssen at ss_cold and 27 C (ssen_code1 487). Each of the three
converges by gmin stepping when the temperature is moved by 0.01 C (ssen_code1 then reads
0.993), so the stepping is fragile there (doc/notes.rst).
The CI run named below also found buf_ac at ss_cold and code 8191, a point of
buf_pm_codes, in the fallback.

The drawn core is judged in its own run, `signoff run signoff/hb_core.toml`, on the same
commit: Magic and KLayout DRC clean, LVS matched, 0.342 mm2, and core_reg_pm 55.5, 57.3 and
53.4 deg at tt, ss_cold and ff_hot (1 nA load) on the extracted core, with the replica and
stack fingers merged into m = N devices by layout/merge_fingers.py. The generator's benches
do not simulate the extracted core yet. On it, the wake bench at tt echoed 12.1 us against
8.9 us on the schematic before signoff voided the run (doc/notes.rst, Drawn core), so wake_time is not met on the extracted core.

A code step from 1024 to 1023 from the awake operating point (code_step bench, `signoff
sim` at tt, schematic) moves the output by at most 14.8% of its final value, and it is back
within 0.5% after 6.4 us. These figures hold from the awake operating point only. After a
real wake the same step fails: at tt, on the schematic and on the extracted core alike, a
step from 1024 or above to below 1024 drives the output below zero, and it takes several
times as long to return. The CODE10 capacitor unit, unlike those of CODE11 to CODE13, is not
held during the wake, so at a code of 1024 or more its bottom plate floats and rides up
with x, and closing its switch pulls x down. The code is to be set under PD.

function_ssen_off and startup_ssen_off are read about 20 us after the PD edge and 30 us
after the supply ramp. With SSEN at 0 the output keeps drifting upward for milliseconds
after a wake, and at ff_hot it passes 15% well before it settles, so function_ssen_off
fails at steady state. A change of SSEN from 1 to 0 and back while awake (ssen_change) leaves the output
within 0.0001%.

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
| `make layout` | draws hb_core into build/layout/hb_core.gds with Magic's device generators, extracts it and writes the merged netlist build/merged/hb_core.spice (layout/merge_fingers.py) on which the core is signed off |
| `make test` | what CI runs: the pytest tests, the pending list, and `signoff run` on signoff/henbias.toml and signoff/hb_core.toml, failing on SIGNOFF FAIL or ERROR |
| `make sim BENCH=accuracy CORNER=ss_cold` | one bench at one corner; an unknown bench or corner stops with an error |
| `python3 doc/results.py build/signoff/henbias/spec --corner tt --corner ss_cold --corner ff_hot` | the results table above, from the run logs of the last signoff run |

Benches are plain ngspice decks in benches/, one for each bench of the configuration, with
shared stimulus in benches/drive.inc. Every run uses gmin = 1e-15 and gear integration
(signoff/henbias.toml).

On a fresh clone of commit 2e43bd8 with an empty HOME, `bash .ci/run` took 6 min 43 s on
8 cores: 28 tests passed, signoff/henbias.toml ended in SIGNOFF OPEN and signoff/hb_core.toml
in SIGNOFF PASS.
