Design notes
============

Output device
-------------

The finger shape of hb_outn was chosen from DC and AC runs of a single L = 0.15 um
nfet_01v8 at tt, 27 C, with gate and source grounded and the drain at 0.9 V (ngspice 45 on
the kit's combined models, 100 equal fingers written with m and mult, outside CI). Drain
capacitance is taken at 1 MHz with ad and as of 0.29 um times the width.

These runs must use a small gmin. ngspice's default of 1 pS sits across every junction of
every finger, so with m = N it adds N pS from drain to body, 0.9 pA a finger at 0.9 V. The
first runs here, and the off currents of the plan's output-device section, were taken at the
default and are almost all gmin (0.91 pA for a 0.42 um finger whose channel carries 15 fA).
Every bench and every run below uses gmin = 1e-15.

========  ==============  ========  =================  ==================  ==================
Finger    Off current     Per um    Drain capacitance  Fingers for 1.2 nA  Total drain
========  ==============  ========  =================  ==================  ==================
0.42 um   15 fA           0.035 pA  0.31 fF            80900               25 pF
1 um      95 fA           0.095 pA  0.72 fF            12600               9.1 pF
2 um      411 fA          0.21 pA   1.42 fF            2920                4.1 pF
3 um      779 fA          0.26 pA   2.11 fF            1540                3.3 pF
4 um      1.36 pA         0.34 pA   2.81 fF            880                 2.5 pF
5 um      1.94 pA         0.39 pA   3.51 fF            618                 2.2 pF
5.5 um    1.07 pA         0.19 pA   3.86 fF            1130                4.3 pF
7 um      209 fA          0.030 pA  4.90 fF            5730                28 pF
========  ==============  ========  =================  ==================  ==================

The drain capacitance per micron is nearly the same for every shape, so the shape with the
most off current per micron gives the least capacitance for a given off current. The kit's
model bins put that peak at 5 um. hb_outn is 620 single fingers of 5 um written with
m = 620 and mult = 620, 3.1 mm in all. In weak inversion (gate at 0.2 V) the current rises
by a factor of exp(1.15) per volt of drain voltage between 0.8 and 1.0 V, about 12% per
100 mV, which is why the replica drain is held at VDREF.

Node capacitances of the whole generator at tt, code 1024, from the accuracy bench in the
tt run of all nine benches on the first circuit (commit 1e42b8b) (schematic, AC current probe at 100 MHz):
VBIAS 6.6 pF (2 pF of wiring load and two gates), VSN 9.0 pF, x 3.2 pF, d 3.1 pF.

Bench times at tt
-----------------

CPU time of each bench at tt on the schematic, from
`signoff sim signoff/henbias.toml BENCH --corner tt -j 1` under /usr/bin/time on this
machine, four benches at a time. It counts ngspice and the signoff command's own reading of
the logs; the accuracy bench includes its 30 mismatch samples at code 64.

===========  ====  ========  ===========
Bench        Runs  CPU time  Per run
===========  ====  ========  ===========
wake         2     28 s      14 s
startup      2     32 s      16 s
reg_ac       5     29 s      5.7 s
reg_load     1     6.6 s     6.6 s
reg_step     1     9.6 s     9.6 s
buf_ac       3     77 s      26 s
accuracy     43    412 s     9.6 s
ssen         3     15 s      5.1 s
reg_release  1     8.7 s     8.7 s
===========  ====  ========  ===========

All nine at tt took 2 min 47 s of wall time and 10.8 min of CPU time with `-j 4`. At
ss_cold, in the first whole signoff run, each run failed to converge after about four
minutes.

Design failures
---------------

Each entry says what a run showed, its cause, and its fix, or that it is still open and on
the pending list. All runs are of the schematic. Figures at tt are from the run of all nine
benches on the first circuit (commit 1e42b8b) unless another run is named; block runs were made outside CI
on the first cuts and their decks were not kept.

Off current read at the default gmin
  The first device runs gave 0.9 pA a finger whatever the shape. Cause: ngspice's default
  gmin of 1 pS across every junction, multiplied by m. Fixed: every run uses gmin = 1e-15,
  and hb_outn was resized from the new figures (table above).

Wake judged against a creeping end value
  The first wake bench took the settled output as its value at 25 us, and the output was
  still creeping there, so the settling time moved with the length of the run. Fixed in the
  bench: the settling band is taken around the woken operating point, and the bench prints
  drift_pct, the creep over the last microseconds, next to it.

Unshifted mode never woke
  With SSEN at 0, VSN is tied to VSS and never comes within the ready threshold of vnref,
  so READY never rose, boost never ran and the output carried only its off current. Fixed
  in hb_reg: with SSEN at 0, READY is set as soon as PD falls (29 ns after PD at tt).

Live VSN-ready
  A live comparison of VSN with vnref would drop READY when a large VSN load is removed
  and VSN dips. Fixed in hb_reg: READY is latched and cleared only by PD. The bench
  reg_release removes a 10 uA load at code 16 and the own row ready_held checks the latch.

Replica leakage under PD
  The first buffer preset x and d to VDREF under PD, so the replica carried its off
  current from VDREF to VSS through every sleep, outside the VDD current. Fixed in hb_buf:
  the presets close only after PD falls and before READY, and idd_pd_na adds the current
  into VDREF to the current from VDD.

Slow settling after boost (first circuit, wake_time)
  The output settles 17 us after boost ends at tt, against 10 us for the whole wake. Cause:
  in boost d is pushed above VDREF, and it returns through the lead and coupling
  capacitors at the code current only. The rebuilt buffer's driven cascode holds d (C2).

Start-up on a supply ramp (first circuit, startup_ramp)
  Thirty microseconds after a 10 us supply ramp with PD low the output is 92% low at tt.
  SLEEP and the rebuilt buffer mended it (Supply ramp (C3)).

x below its window with SSEN at 0 (first circuit, function_ssen_off, startup_ssen_off)
  With SSEN at 0, x ends boost at 0.645 V, below its window, and the output is 43% high at
  25 us (73% low after a supply ramp). See Unshifted mode below.

No operating point at ss_cold (first circuit)
  No bench converged at ss_cold. x, d and the follower gate floated under PD, and the
  reference with the regulator needed a transient operating point in block runs. See
  Floating nodes under PD below for where it stands.

Buffer false states (first circuit; accuracy, buf_pm, mismatch_cv, ssen_code1)
  At ff_hot the accuracy bench finds x at VDD and the output far below its code current at
  every code from 16 to 4096 (−72% at code 16, −99.5% from code 1023 to 2048, −89% at
  4096); codes 8191 and 8192 are right (−3.5% and −2.2%). At tt, 0 C, code 1 (ssen bench),
  VBIAS settles 242 mV above VSN and the output is 274 times its code current. Both are
  stable states of the buffer loop other than the wanted one; what holds them has not been
  traced yet. At tt, 0 C the operating point of the ssen bench converged only by ngspice's
  transient fallback, after gmin and source stepping failed (whole signoff run of commit
  32f8c33), so that state may be where the fallback leaves the circuit rather than where it
  settles from a wake. The rebuilt buffer finds the wanted state at every accuracy code at
  every corner in the whole run of this round; code 1 at ss_cold, 27 C is still open.

Splitter at ss_cold (first circuit, accuracy)
  A block run of the splitter at ss_cold gave 0.06 V of overdrive on the code switches
  against the 0.3 V planned, code 16 at +9.2%, the master's split copy 2.5% low, and a
  timer current of 0.375 uA against the 0.13 uA planned. Mended by the new splitter (see
  Splitter overdrive (C6)).

Regulator Miller capacitor (first circuit, reg_pm and wake_time)
  With 2 pF of Miller capacitance the regulator's unity-gain frequency is 0.24 MHz at tt
  (reg_ac), and in a block run of the regulator a change of SSEN from 0 to 1 overshot VSN
  to 0.54 V. The hand-written regulator has four 0.5 pF Miller units and meets reg_pm at
  every corner.

Window of x at the corners
  The plan's main risk (R12) asks for accuracy at code 16 at ff_hot and at code 8192 at
  ss_cold, with x − VDREF, VDD − x and VDD − vg. Run of the whole generator,
  `signoff sim signoff/henbias.toml accuracy --corner ff_hot`, on the cells of commit
  1e42b8b:

  ========  =====  =======  =========  =======  ========  =======
  Corner    Code   Error    x − VDREF  VDD − x  VDD − vg  VBIAS
  ========  =====  =======  =========  =======  ========  =======
  ff_hot    16     −72.1%   1.052 V    0.028 V  0.877 V   0.069 V
  ff_hot    8192   −2.2%    0.573 V    0.506 V  0.594 V   0.603 V
  ========  =====  =======  =========  =======  ========  =======

  At code 16 x is pinned at VDD, the false state above, so the window is not the cause
  there. At ss_cold the whole generator did not converge, so there are no figures from it.
  A block bench of the first-round buffer alone at ss_cold, code 8192 (outside CI, not kept)
  gave x − VDREF 0.543 V, VDD − x 0.176 V and VDD − vg 0.199 V.

Design failures of the rebuild
------------------------------

Block runs named here were made with the decks in benches/blocks/ under the corner headers
that signoff writes, outside CI; whole-generator figures come from `signoff sim` or the
signoff run named beside them. All are schematic unless they say extracted.

Buffer, second pole at d (C1)
  The cascode carried only the replica's current, so its pole sat at the replica's gm/C_d
  and the loop crossed at 56 kHz at code 1024. Fixed: the cascode gate is driven from its
  diode's level by a gain of about 5 on VDREF − d (an lvt pair at Im/2 into a 330 um
  res_high_po), which lifts the pole to (1 + A) gm/C_d. buf_ac block runs: 134 kHz and
  51 deg at tt, 129 kHz and 54.7 deg at ss_cold, 134 kHz and 46.5 deg at ff_hot, code 1024.
  The plain cascode in the same block deck gave 180 kHz with 37 deg at tt.

Buffer servo sign and false states (C5)
  The old servo could hold x at VDD, because its ib/10 tail was overpowered by leakage at
  70 C and its sign admitted a second state. A first rebuild with the other sign found latch
  states in the operating point. Fixed: the sign that centres x is the one that leaves a
  single DC solution, and the servo's transconductance stays well below the replica's.

VSN loaded before READY
  The first rebuilt buffer held VBIAS on VSN before READY while the follower sink pulled
  VBIAS down, so about 4 uA left VSN while the regulator charged it and READY came 4.4 us
  after PD (wake at tt). Fixed: VBIAS is only clamped weakly to VSS until READY; READY now
  comes 1.2 us after PD and the wake at tt fell from 13.5 us to 9.75 us.

Release overshoot
  With VBIAS preset on VSN, VBIAS jumped to 0.9 V at READY, the output spiked to 10 uA and
  VSN ran 110 mV past vnref. Fixed by the same change: VBIAS now rises to its boost level of
  0.68 V without overshoot and the output peak is 4.2 uA (wake at tt).

End of boost (boost_error and wake_time)
  In the first rebuilt buffer the output was still 4.5 times its final value 0.5 us after
  BOOST fell (boost_error +387% at tt). Waveforms at tt and ss_cold showed that VBIAS did
  follow the follower gate within 0.2 us, but the follower gate itself had been lifted by
  39 mV as BOOST fell: the wide follower, whose source switch had just opened, kept conducting
  and charged its source, and the cancel capacitor on boost_b had the wrong sign. The loop
  then brought the gate back at the code current. Two more terms showed at ss_cold. The
  output and replica currents fall by about 2.4 uA together, so VSN dipped 18 to 20 mV for
  about 1 us, and the presets reached only 0.94 and 0.64 V of their 1.28 and 1.11 V at READY
  because Im charged 5 to 9 pF, so the loop slewed through the whole boost. Fixed in hb_buf:
  the cancel capacitor sits on the switch line at 100 fF, the wide follower's drain is on VDD
  and it idles at Im/4 while its source is open, the follower-gate preset is copied from the
  stack by a small amplifier with extra current until the release, the release waits for a
  starved delay from PD, and a res_high_po from boost_b onto 0.97 pF on VSN feeds VSN a
  decaying current as boost ends. boost_error −13.2%, +9.3% and −49.8% at tt, ss_cold and
  ff_hot on that cut (`signoff sim` wake, schematic, old splitter). At ff_hot the stack's
  replica diode worked at a drain voltage near 0.35 V while the replica sits at 0.9 V, and a
  finger copied from such a diode reads 2.15 times high at ff_hot (buf_replica_drain block
  deck), so the preset landed far above the boost current and the 0.78 us boost was too short
  to remove it. Fixed by a stack replica of twice the width with six Im of fast current:
  boost_error within 13.3% at every corner in the whole run.

Unshifted mode (function_ssen_off and startup_ssen_off)
  With SSEN at 0 the follower gate sits near 0.35 to 0.45 V, below the servo's tail (0.7 to
  0.8 V), so the servo's reference device conducts backwards and ties the follower gate to
  the pair. At ff_hot x then collapses onto d and the output is +43% to +81% high. A servo
  whose output meets only mirrors met function_ssen_off at every corner (−0.38%, −0.40%,
  +0.99% at tt, ff_hot, ss_cold) but lost the operating point under signoff's ngspice
  settings at low codes (accuracy at codes 16 and 32 at tt, buf_ac at ss_cold code 16), so it
  was not kept. The same reverse conduction is the likely cause of the code 1 state, where the
  follower gate sits near 0.55 V at ff. Fixed: an lvt diode between the servo's reference
  device and the follower gate, so a follower gate below the servo tail cannot pull the tail
  into it. function_ssen_off +5.1% and startup_ssen_off +4.3% at ff_hot (whole run). With
  SSEN at 0 the servo can only source into the follower gate, so the operating point at tt
  reads about 15% high while the woken transient ends at +2.7%; no row judges that state.

Supply ramp (C3)
  The power-on hold (SLEEP) in hb_master keeps the splitter and core in their power-down
  state until VDD is above a threshold (1.48 V at tt, 1.56 V at ss_cold, 1.37 V at ff_hot,
  slow ramp) and Im flows. With the rebuilt buffer, startup at SSEN 1 ends within 3% at all
  three corners (−1.65%, −0.69%, −2.97% at tt, ss_cold, ff_hot; `signoff sim` startup on
  the branch with the first rebuilt buffer, schematic). The ss_cold margin of the threshold
  to 1.62 V is only 60 mV.

Floating nodes under PD (C4)
  hb_ref's series half-current devices and PD switch left nodes floating under PD, and ref
  plus bias lines had no operating point at ss_cold. Fixed: one long pfet. The splitter's
  ladder floated under PD too; fixed by turning it fully on with every node at VSS. The
  whole generator still needed ngspice's transient operating point at ss_cold. Op-only decks
  first pointed at the splitter, but they had been built from an old run folder; rebuilt
  from the current cells they converge without hb_reg and fail with hb_reg alone. Under PD
  the regulator's switched supply opens and the nodes below it hang between off pfets whose
  gates sit on VBP = VDD. Fixed in hb_reg: pfets pull the supply side to VDD and nfets pull
  the tails to VSS while asleep (13 pA at tt, 89 pA at ff_hot in the reg_pd block deck). The
  wake bench at ss_cold now finds its operating point with SSEN at 1 and 0.

Mismatch sample 28
  Sample 28 of the 30 at code 64, tt, read 3.09 times its code current, the only sample whose
  operating point needed the transient fallback, so the CV was 0.362 (0.0895 over the other
  29). Any one further nodeset, even on v(vdd), let gmin stepping converge to the normal
  state, so that failure was fragile rather than held by one node. With the new splitter
  every sample converges and the CV is 0.071 (whole run).

Block runs without signoff's start-up file
  signoff runs ngspice with a start-up file that sets ngbehavior=hsa and ng_nomodcheck. Block
  runs made without it converged where signoff's runs of the same deck failed (accuracy at tt,
  code 16), so convergence figures from those runs were not trusted. Block runs now use the
  same start-up file.

Splitter overdrive (C6)
  The first splitter's code switches had −0.10 to −0.26 V of overdrive against 0.3 V, DUMP
  sat 0.22 to 0.57 V below OUT and the master's split copy was 2.5% low. A structure with lvt
  pfet switches, each line in its own n-well, failed at ss_cold while its power-down cuts were
  pfets, because they starved the line cascodes. The merged splitter keeps the lvt pfet
  switches and holds OUT by an lvt nfet cascode whose gate sits on a lifted copy of the ladder
  gate (vgc) and DUMP by a second cascode that a slow 5T servo puts on OUT. The dump current
  goes to VDD with a 1/17 sense copy feeding a ladder replica that sets the ladder gate, so
  IM_SPL sits at the master diode's level. Both cascode gates go to VSS under PD, which is the
  power-down cut. split_dc block runs, codes 16 to 16383: smallest on-switch overdrive 0.66,
  0.34 and 0.91 V at tt, ss_cold and ff_hot, DUMP − OUT within 11.3 mV, split copy within
  0.94%. The accuracy bench now prints the smallest overdrive, judged by the own row
  switch_overdrive (at least 0.3 V).

Zero-current state of the new ladder
  Once the ladder replica took its current from the lines, ladder, lines and replica could all
  rest at zero current (split copy −100% in split_dc at several codes). Fixed by a start-up that
  lifts the ladder gate until the bias node carries current.

Boost join after the new splitter
  With a device joining DUMP to OUT during boost, the DUMP level after boost depended on where
  the servo's gate had been parked, so IB either stayed near Im for 0.5 us (wake 10.8 us at tt)
  or fell to zero (boost_error −100% at ss_cold). Fixed: every switch driver is nor(CODE,
  BOOST), so during boost every leg steers to OUT and IB is Im(1 − 1/16384), and the join is
  gone. At ss_cold IB still dips after boost because OUT must fall about 0.1 V at the code
  current.

Buffer margin between the switched ranges (open, buf_pm_codes)
  buf_ac at codes 2047, 4095 and 8191 (`signoff sim`, schematic, run once outside the whole
  run) gave 38.9, 44.0 and 48.8 deg at tt, 43.1, 47.4 and 52.0 deg at ss_cold and 33.6, 39.7
  and 45.4 deg at ff_hot. Codes 1025 to 2047 switch no unit onto x, so at code 2047 the loop
  crosses at 343 kHz at ff_hot against about 180 kHz at code 1024, where the margin is already
  45.9 deg. A unit on CODE10 would take code 1024 below the 100 kHz of buf_ugf_1024 at
  ss_cold (107.5 kHz now), and units decoded from lower bits still leave the loop up to 1.5
  times faster within a range, so the margin itself must grow at higher unity-gain
  frequencies. Not worked on yet. The own row buf_pm_codes judges these codes and is listed.
  Some of these runs at ss_cold (code 8191, and held in boost at 4095 and 8191) needed the
  transient operating point.

OUT mirror at ff_hot, code 16 (open, inside the accuracy limit)
  At 1.3 nA and 70 C the OUT mirror diode has 87 mV of source-gate voltage, under 4 Vt, so it
  is not saturated and code 16 reads +7.4% in split_dc (+7.85% in accuracy at ff_hot). A wider
  mirror is worse and a narrower one leaves no headroom for the OUT cascode at code 16383 at
  ss_cold.

SSEN while awake (C10)
  A mode latch that holds SSEN both ways gave two awake operating points with SSEN at 1,
  and the DC benches landed in either. hb_reg now samples SSEN at wake: a fall of SSEN while
  awake is ignored until the next PD, a rise takes effect at once. ssen_change (1 to 0 to 1
  while awake, tt) leaves the output within 0.07%.

Bit decoder of the overdrive print
  The first overdrive print in the accuracy bench took each code bit as floor(code/2^k) −
  2 floor(code/2^(k+1)), which read bit 0 of code 1023 as 0 under signoff's ngspice, so it
  judged an off switch and printed −1.19 V at codes 1023 and 4095 at ss_cold. Fixed: the
  code is rounded once and halved bit by bit, in the accuracy bench and in split_dc.

Parks of the regulator's supply with SSEN at 0
  The first parks of hb_reg's switched supply were gated by the whole off state. With SSEN at
  0 and PD low VBP is live, so a parked supply fed the holdup and the wake at tt drew 17.84 uA
  against 10.58 uA. Fixed: the parks are gated by awake only (reg5 block runs, `signoff sim`
  wake, schematic).

Servo tail under PD
  A buffer cut with its servo tail on VDREF under PD drew 6 to 15 uA while asleep (wake,
  `signoff sim`, schematic). Fixed: the tail rests on VSS under PD, where the reference device
  cannot conduct into the follower gate.

Power-down current at ff_hot (open, supply_pd stretch)
  The whole generator drew 59.8 nA at ff_hot. A 0.15 um inverter in the core's bias section
  drew 21 nA alone; it is now 0.5 um. In the whole run of this round the generator draws
  20.57 nA at ff_hot against the stretch limit of 20 nA (0.05 nA at ss_cold). The two lvt line
  cascodes of the new splitter add about 2.6 nA with VDD across them, and the buffer's lvt
  preset devices about 5 nA. Listed as a missed stretch row.

MIM units above 30 um
  The kit's MIM generator draws at most 30 um a side, and the first rebuilt buffer had 34 and
  50 um capacitors. They are written as two 24 um and four 25 um units.

Drawn core
----------

layout/hb_core.py draws hb_core from its schematic netlist with Magic's device generators:
single transistors as generated devices with their own guard rings, in rows of at most
420 um; bodies other than VSS and VDD in deep n-well islands, one per body net; metal2
straps from every pin to its net's metal3 track in a channel above each row, tracks at
1.3 um pitch packed by the left-edge rule, and metal4 spines joining a net's tracks in
different channels. The replica, the stack replica and the followers are rows of shared
fingers, with one dummy finger at each end of every replica and stack row (gate and both
diffusions on VSN). The OTA input pair stands as A B B A, and the regulator's four Miller
units form the middle column of its MIM array between the rail units, with a ring of dummy
units whose plates are both on VSS. Resistor snakes are cut into segments on the 10 nm grid,
because a length off the grid left poly slivers that failed poly.9 and P+poly.1a.

Magic's extraction gives every finger of the replica and stack arrays its own instance. On
that netlist each bench cost 10 to 40 times its schematic CPU time and no operating point
was found at ss_cold; the same netlist with the arrays written back as m = 620 devices
converged in 3 s. layout/merge_fingers.py therefore writes build/merged/hb_core.spice, in
which MOS fingers with the same model, size, gate, body and drain-source pair become one
instance with m = N and mult = N, and signoff/hb_core.toml signs off on that netlist (1711
MOS instances become 236; every capacitor is kept). Note that the OTA quad's two units on
each side then share one mismatch draw, which matters only for mismatch runs on the
extracted core, and none is made.

`signoff run signoff/hb_core.toml` on this layout (whole run, 1 min 10 s): Magic and KLayout
DRC clean, LVS matched, area 0.342 mm2, core_reg_pm 55.5, 57.3 and 53.4 deg at tt, ss_cold
and ff_hot with 1 nA (78.9, 79.8 and 77.8 deg with 10 uA), no transient operating point.
The margin at tt is below the plan's 60 deg target.

Wake latch in the extracted core
  A first trial of the generator's benches on the extracted core came up with READY low
  (reg_load at tt: VSN at 1.73 V). The comparator was switched off and cleared by the latch
  output q, so q fed its own set input and an operating point could hold q at 0.70 V, just
  below the next gate's threshold. The nodeset on READY could not reach it, because READY was
  a separate inverter. Fixed in hb_reg: READY is a node of the latch, and the comparator is
  switched off and cleared by READY. reg_load on the extracted core then gave 0.8176 mV,
  as on the schematic.

READY on the drawn core
  READY came 3.3 us after PD on the extracted core against 2.0 us on the schematic. 441 fF on
  IM_P cost 0.46 us and 106 fF on arm_b, discharged by about Im/3, about 0.5 us. The
  comparator and arm stage now run at three and four times Im until READY, so 0.2 pF on every
  logic node costs 0.36 us of READY at tt instead of 1.1 us (reg_wire block deck). The plan's
  0.1 us was not reached.

The generator's benches still simulate the schematic core (pending extracted_benches and
extracted_probe). On the merged extraction, `signoff sim` of wake echoed 12.1 us at tt
against 8.9 us on the schematic, and at ss_cold the output never came within 1% in 20 us,
before signoff voided the runs because the wake bench's probe of d (xdut.xcore.xbuf.d) is
named xdut.xcore.xbuf_d in the extracted core. With every coupling capacitor of Magic's
extraction moved to ground the extracted wake at tt was 10.85 us, so coupling from switching
nets into the loop (VSN to the stack 611 fF, VSN to d 513 fF) is most of the gap. reg_load
and reg_ac on the merged extraction matched the schematic within 3 deg at tt and ss_cold and
cost 1.1 to 2 times the schematic's CPU time.

Crossing runs
-------------

Each block's shortest block deck was run once at the crossings of the specification's
ranges: ss at 1.62 V and 0 C (ss_cold itself), ff at 1.62 V and 70 C (ff_low), ss with res
and cap low (ss_rclow), and ff with res and cap high (ff_rchigh), schematic.

=========  ==================  ==========================================================
Block      Deck                Result
=========  ==================  ==========================================================
hb_reg     reg_ac              Margin 65.2 to 68.7 deg, OTA gain at least 36.2 dB, VSN
                               change at most 1.15 mV at every crossing; nothing stopped.
hb_master  master_wake         BOOST 0.65 us (ff_low) to 1.33 us (ff_rchigh), SLEEP 0.49 to
                               0.86 us after PD; nothing stopped.
hb_buf     buf_ac (block)      Phase margin at codes 16, 1024, 16383 and held in boost:
                               94.7, 48.7, 62.9, 61.6 deg at ff_low; 52.0, 47.3, 67.1,
                               65.9 deg at ss_rclow; 82.9, 57.6, 68.5, 68.0 deg at
                               ff_rchigh. Unity gain at code 1024 131, 163 and 105 kHz.
                               Nothing stopped; the buffer alone, fed by a bench current.
splitter   split_dc            Codes 16, 1024, 16383: +7.8%, +0.6%, −1.0% at ff_low;
                               −2.0%, −0.9%, −1.1% at ss_rclow; +11.0%, +2.4%, +1.0% at
                               ff_rchigh (the OUT mirror at code 16). Smallest switch
                               overdrive 0.88, 0.311 and 0.89 V; nothing stopped. master_wake
                               with the new splitter: IB within 2.4% at 10 us, BOOST 0.65 to
                               1.33 us.
=========  ==================  ==========================================================

Run times
---------

Time of each bench at each corner in the whole schematic run `signoff run
signoff/henbias.toml` of this round, summed over its runs (mismatch samples only at tt, so
accuracy runs 43 decks at tt and 13 elsewhere). Each ngspice run uses one thread, and the
time of a run is taken from its folder's files (deck written, log closed), with eight runs
at once on 8 cores, so it is near the run's CPU time and includes sharing the machine.

===========  =====  =======  =======  =======
Bench        Runs   tt       ss_cold  ff_hot
===========  =====  =======  =======  =======
accuracy     43/13  798 s    298 s    232 s
buf_ac       4      96 s     126 s    73 s
reg_ac       5      53 s     53 s     50 s
reg_load     1      12 s     13 s     10 s
reg_release  1      22 s     23 s     20 s
reg_step     1      17 s     19 s     13 s
ssen         3      14 s     24 s     14 s
ssen_change  1      33 s     28 s     32 s
startup      2      69 s     66 s     69 s
wake         2      58 s     54 s     57 s
===========  =====  =======  =======  =======

The runs add up to 41 minutes; the whole run took 5 min 23 s of wall time for its spec
check. `signoff run signoff/hb_core.toml` (DRC, LVS, extraction and six core_reg_ac runs on
the merged extraction, 19 s, 12 s and 3 s a run at tt, ss_cold and ff_hot) took 1 min 10 s.
The CI time of the final run is in the README.

Attempts at missed limits
-------------------------

The specification allows a row to stand unmet at a release only after analysis and three
recorded attempts. The attempts recorded so far, each on the schematic:

==================  ========  ==============================================================
Row                 Attempts  What was tried and what it gave
==================  ========  ==============================================================
wake_time           5         1. Second cut of hb_buf (servo level shift, coupling and lead
                              capacitors): 20.0 us at tt, wake bench, commit 201648d.
                              2. Driven cascode, width-switched follower, presets at boost
                              levels: 13.5 us at tt (READY 4.4 us after PD), `signoff sim`.
                              3. VBIAS only clamped to VSS before READY: 9.75 us at tt,
                              14.9 us at ss_cold (whole run).
                              4. End of boost mended (cancel on the switch line, wide
                              follower idling, fast presets, VSN hand-off): 8.90, 11.40,
                              9.29 us at tt, ss_cold, ff_hot (`signoff sim` wake). Sixteen
                              variants of this step are in the buffer's block-run records,
                              from 10.1 to 18.6 us at ss_cold.
                              5. Stack replica at twice the width with six Im of fast
                              current, and hb_reg's READY path at three to four times Im:
                              8.9, 10.76, 7.7 us (whole run). At ss_cold READY comes 2.8 us
                              after PD and the splitter's OUT mirror recovers from boost with
                              a time constant of about 1 us, so the output rings to +87%
                              before it settles. Cancel capacitors of 0 to 200 fF and seven
                              stack variants gave 10.4 to 13.0 us. Listed with 10.76 us.
startup_ramp        2         1. Power-on hold SLEEP in hb_master: −93% at tt with the old
                              buffer. 2. With the rebuilt buffer: met at every corner.
function_ssen_off,  4         1. READY at once with SSEN at 0: +43% at tt. 2. Rebuilt buffer:
startup_ssen_off              +39.4% and +64.1% at ff_hot. 3. A servo whose output meets only
                              mirrors: met, but operating points lost at low codes; not kept.
                              4. An lvt diode between the servo's reference device and the
                              follower gate: +5.1% and +4.3% at ff_hot (whole run), met.
boost_error         16        Listed with the end of boost above; met from the fourth wake
                              attempt on (−13.3% at ss_cold in the whole run).
every row at        5         1. Floating nodes under PD removed in hb_ref and hb_splitter.
ss_cold                       2. Op-only decks located the remaining failure (first taken
                              for the splitter, then traced to hb_reg's switched supply).
                              3. hb_reg parks every node of its switched supply under PD:
                              wake at ss_cold finds its operating point. 4. The merged
                              extraction finds core_reg_ac's. 5. The stack preset held at
                              VSS whenever the presets are off: accuracy and buf_ac converged
                              at their points, ssen at 27 C did not, and boost_error at
                              ss_cold fell to −38.2% (`signoff sim` wake); not kept. Four runs
                              at ss_cold still need the fallback, and each flips with 0.01 C of
                              temperature (transient_operating_point).
accuracy (C6)       5         Four splitter structures failed at ss_cold; the fifth (lvt pfet
                              switches on cascoded lines) meets 0.3 V of overdrive.
ssen_code1,         3         1. Rebuilt buffer: 0.99 to 288. 2. New splitter: 0.97 at tt,
ssen_below_off                27 C. 3. Servo diode: 0.94 to 1.07 at five points and 487 at
                              ss_cold, 27 C, where the operating point needs the fallback.
                              ssen_below_off met (20.3 at tt).
buf_pm              2         1. Rebuilt buffer: 43.1 deg at ss_cold, code 16. 2. A 1.6 pF
                              unit on x below code 1024: met, worst 45.9 deg (ff_hot, code
                              1024).
mismatch_cv         1         Sample 28 needed the transient fallback and read 3.09; with the
                              new splitter every sample converges and the CV is 0.071.
==================  ========  ==============================================================
