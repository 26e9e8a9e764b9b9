Design review
=============

The plan was reviewed before design work by three reviewers who had no part in it, each
hunting one kind of failure (ordinary operation; limits, errors and mode changes; budgets),
and the buffer as changed by their fixes was read once more (R1 to R16). A second reading of
the plan and the specification gave three more cases (S1 to S3). Nothing was simulated in
either review. The first circuits added one finding of their own (P1). The table gives each
failing case, its severity, the fix, the test or run that covers it, and its result at tt
on the schematic from the run of all nine benches at tt on the first circuit (commit
1e42b8b), unless another run is named. The first circuit's buffer has since been rebuilt;
the second table gives the current results.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 25 14 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result at tt
   * - R1
     - The replica drain followed VBIAS plus the follower's level shift while the output
       drain stays at 0.9 V, and the current moves about 12% per 100 mV.
     - blocks accuracy
     - An lvt cascode holds the replica drain d at VDREF, biased by a matched diode on a
       second copy of ib.
     - accuracy, d − VDREF
     - d − VDREF 0.16 to 0.19 mV over the 13 codes; ±6.3 mV over 30 mismatch samples at code
       64.
   * - R2
     - The output device was never sized, and its off current per micron depends strongly
       on finger shape.
     - blocks wake_time
     - Single fingers with m and mult, sized from the device runs in the design notes.
       Those runs found that the plan's per-micron figures were ngspice's gmin, so the
       device is 620 fingers of 5 um and every bench runs at gmin = 1e-15.
     - ssen prints the off current; accuracy prints the node capacitances
     - Off current 1.20 nA at 27 C (ssen); VBIAS 6.6 pF, d 3.0 to 3.6 pF (accuracy).
   * - R3
     - VSN also carries the sources of hb_outn and the replica; with 1 pF of Miller
       capacitance the margin at 1 nA fell to 28 to 44 deg.
     - blocks reg_pm
     - Both devices counted on VSN; Miller capacitor and holdup sized with them in place.
     - reg_ac at five loads, reg_step
     - reg_pm 68.4 deg at 1 nA to 83.7 deg at 10 uA; reg_step 1.54 us. Met at tt; ss_cold
       does not converge.
   * - R4
     - Opening the buffer loop at VBFB unloads VBIAS.
     - risks buf_pm
     - Double injection at the VBIAS and VBFB join, with 2 pF and hb_outn in place.
     - buf_ac, with the overshoot of a 1 mV closed-loop step
     - buf_pm 57.1, 72.0 and 81.7 deg at codes 16, 1024 and 16383; step overshoot 1.9%,
       0.76% and 0.07%.
   * - R5
     - Settling after boost took 9 to 15 us at code 1024 with the replica drain on x.
     - blocks wake_time
     - Cascode takes the drain off x; MIM units on x switched by CODE10 to CODE13.
     - buf_ac at codes 16, 1024, 16383; wake
     - Unity-gain frequency 0.97, 55.7 and 252 kHz at codes 16, 1024 and 16383; x 2.6 to 6.2
       pF. wake_time 20.0 us, missed: 17.0 us of settling after boost. Listed.
   * - R6
     - A fixed boost ended with x 0.3 to 0.5 V short, and the timer missed the supply
       ramp.
     - blocks wake_time
     - Timer discharged under PD, starts at 0 V on a ramp, charged by Im/8 only once READY
       is set; x and d preset.
     - wake and startup; wake prints x at the end of boost
     - Boost 2.0 us; x at its end 14 mV below its woken value. startup_ramp −92%, missed.
       Listed.
   * - R7
     - Pfet code switches from lines one pfet diode below VDD had no overdrive at ss_cold.
     - blocks accuracy
     - lvt nfet switches with lvt pfet OUT and DUMP lines.
     - block runs of the splitter at ss_cold
     - Not met: a block run of the splitter at ss_cold, outside CI, gave 0.06 V of
       overdrive. The whole generator does not converge at ss_cold. Listed under accuracy.
   * - R8
     - Little headroom across the OUT mirror at ss_cold, code 8192.
     - risks accuracy
     - Follower and level shift chosen for the window of x.
     - accuracy prints VDD − x and x − VDREF
     - VDD − x 0.37 V at code 8192 to 0.62 V at code 16; x − VDREF 0.28 to 0.53 V. Not run
       at ss_cold: no convergence.
   * - R9
     - Load regulation is set by the OTA's own gain, not the loop's.
     - risks reg_load
     - OTA gain of at least 30 dB at every corner.
     - reg_load; OTA gain from a block AC run
     - reg_load 0.82 mV; loop gain 78 dB at low frequency (reg_ac). The OTA alone has not
       been run as a block.
   * - R10
     - VSN overshot vnref by 0.2 V on wake at ss_cold.
     - risks wake_time
     - Raised OTA tail and a shunt gate preset from a diode copy carrying the holdup.
     - wake prints the peak of VSN
     - VSN peak 0.331 V against 0.321 V settled. Not run at ss_cold: no convergence.
   * - R11
     - Drain junction leakage at 70 C is five times the code 1 current.
     - stretch ssen_code1_hot
     - Smallest drain area the fingers allow; printed as unmet if it still misses.
     - ssen at 70 C
     - Code 1 at 70 C is 5.1 times its code current (stretch row ssen_code1_hot, missed);
       off current 15.5 nA there.
   * - R12
     - A follower driven straight from x cannot keep x inside its window at every corner.
     - blocks accuracy
     - Level shift referred to VDREF: a slow servo that holds x at vg, with unit-gain
       coupling from x to the follower gate.
     - accuracy at code 16 at ff_hot and code 8192 at ss_cold
     - All 13 codes within −3.8% to +1.4% at tt. At ff_hot, codes 16 to 4096 fall into a
       false state with x at VDD (code 16 −72%). ss_cold does not converge. Figures in the
       design notes. Listed.
   * - R13
     - The cascode gate would sit above VDD at ss_cold with body effect.
     - blocks accuracy
     - lvt cascode pair in deep n-well, bodies on their sources.
     - accuracy prints VDD − vg
     - VDD − vg 0.39 V at code 8192 to 0.64 V at code 16; 0.59 V at ff_hot, code 8192
       (accuracy at ff_hot, named in the design notes). Not run at ss_cold: no convergence.
   * - R14
     - The output and replica currents fall together at the end of boost, a load step on
       VSN.
     - risks wake_time
     - OTA tail raised for about 1 us past boost; boost tapered off.
     - wake prints the VSN excursion after boost
     - VSN excursion after boost 10.3 mV.
   * - R15
     - A preset of x over a grounded VSN turned the output device hard on.
     - risks wake_time
     - VBIAS clamped until VSN is within about 50 mV of vnref; the boost timer starts
       there.
     - wake prints the peak output current and the peak of VSN
     - Peak output current 4.42 uA during boost; VSN peak 0.331 V.
   * - R16
     - The boost current is Im, not Im/2.
     - minor
     - Plan corrected; the VSN step and VDREF sink sized for Im.
     - wake prints the peak output current
     - Peak output current 4.42 uA (see R15).
   * - S1
     - With SSEN at 0 the VSN-ready condition never comes, so the output stays off.
     - blocks the unshifted mode
     - READY is set as soon as PD falls when SSEN is 0.
     - own rows function_ssen_off and startup_ssen_off
     - READY 29 ns after PD falls with SSEN at 0, but the output is +43% after wake and −73%
       after a supply ramp: function_ssen_off and startup_ssen_off missed. Listed.
   * - S2
     - Removing a 10 uA load dips VSN past the ready threshold; a live comparison would
       clamp the output.
     - blocks operation
     - READY is latched and cleared only by PD or at power-up.
     - own row ready_held (reg_release at code 16)
     - ready_held met: READY stays at VDD while VSN dips 64 mV; VBIAS moves 8 mV.
   * - S3
     - Under PD the replica leaked from VDREF to ground, outside the VDD current figure.
     - risks supply_pd
     - x and d are not connected to VDREF under PD; idd_pd_na includes the VDREF current.
     - wake, idd_pd_na
     - supply_pd 0.71 nA, the VDREF current included.
   * - P1
     - ngspice's default gmin of 1 pS per junction, times m, made up nearly all of the
       output device's off current and the leakage into the OUT line.
     - blocks ssen rows and sizing
     - Every bench runs with gmin = 1e-15; device resized.
     - signoff configuration; device runs in the design notes
     - Every bench at gmin = 1e-15; hb_outn off current 1.20 nA at 27 C.

Review of the first circuit
---------------------------

The first circuit was reviewed from its netlists and from its wake and supply-ramp
waveforms (C1 to C11), and the rebuilt buffer plan was read twice more (R17 to R26). The
results below are from the signoff run named in the README, schematic, unless a block run
in the design notes is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 27 14 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - C1
     - The cascode carried only the replica's current, so the loop crossed at 56 kHz at
       code 1024 and the wake took 20 us.
     - blocks wake_time
     - Cascode gate driven by a gain of about 5 on VDREF − d.
     - buf_ac, own row buf_ugf_1024; wake
     - See the README table (buf_ugf_1024, wake_time).
   * - C2
     - d rose to 1.25 V during boost and crept back at the code current.
     - blocks wake_time
     - d held by the driven cascode from the release on.
     - wake prints d_excursion_mv
     - 88 mV at tt and 141 mV at ss_cold after the third buffer round (wake, `signoff sim`);
       not held within 50 mV.
   * - C3
     - On a supply ramp boost ran before the splitter carried Im, and the output was 92% low.
     - blocks startup_ramp
     - Power-on hold SLEEP in hb_master, released only with VDD above its threshold and Im
       flowing.
     - startup at every corner, SSEN 1 and 0
     - See the README table (startup_ramp, startup_ssen_off).
   * - C4
     - No bench found an operating point at ss_cold.
     - blocks every row at ss_cold
     - Floating nodes under PD removed in hb_ref and the splitter; every node of hb_reg's
       switched supply parked under PD; the core signed off on a merged extraction.
     - every bench at ss_cold
     - Every bench converges at ss_cold except accuracy at code 8191, buf_ac at code 16383
       and ssen at 27 C, which still need the transient operating point. Listed.
   * - C5
     - The buffer had several DC equilibria.
     - blocks accuracy, ssen_code1, mismatch_cv
     - Servo sign that leaves one DC solution; servo weaker than the replica.
     - own row wake_op
     - See the README table (wake_op, accuracy).
   * - C6
     - Code switches had 0.06 V of overdrive at ss_cold against 0.3 V.
     - risks accuracy
     - lvt pfet switches on cascoded OUT and DUMP lines, DUMP servo, ladder replica.
     - accuracy prints the smallest overdrive; own row switch_overdrive
     - Smallest overdrive 0.397 V at ss_cold, code 8191 (whole run).
   * - C7
     - With SSEN at 0, x fell below its window.
     - blocks the unshifted mode
     - An lvt diode between the servo's reference device and the follower gate.
     - own rows function_ssen_off, startup_ssen_off
     - Met at the bench's reading time at every corner: +5.1% and +4.3% at ff_hot (whole
       run). With SSEN at 0 the output keeps drifting upward for milliseconds after a wake
       and passes 15% at ff_hot before it settles, so function_ssen_off fails at steady
       state. The operating point reads about 15% high at tt against +2.7% after a wake.
   * - C8
     - 59.8 nA under PD at ff_hot.
     - stretch supply_pd
     - 0.15 um inverter in the core's bias section lengthened; ref and reg 51 pA.
     - wake prints idd_pd_na
     - 20.57 nA at ff_hot against 20 nA (whole run): missed stretch row.
   * - C9
     - hb_reg and hb_master were scripts; the sequencing was spread over three cells.
     - minor
     - Both hand-written; the master's wake sequence (SLEEP, boost, raise timers) is one
       section.
     - read
     - Done. READY stays in hb_reg, because it compares VSN with vnref.
   * - C10
     - A change of SSEN while awake left the output wrong for over 30 us.
     - blocks the unshifted mode while awake
     - SSEN sampled at wake: a fall while awake is ignored until the next PD.
     - own bench ssen_change, own row ssen_awake
     - See the README table (ssen_awake). A rise of SSEN while awake takes effect at once
       and needs a new PD cycle; the README says so.
   * - C11
     - A code step across the major carry kicked the output to +2.7 uA.
     - risks the user's circuit
     - Open code-switched units leave their bottom plate floating, so closing them puts
       no charge on x.
     - own bench code_step
     - 14.8% peak, back within 0.5% after 6.4 us at tt (code_step, `signoff sim`), from the
       awake operating point only. After a real wake a step from 1024 or above to below 1024
       drives the output below zero, because the CODE10 unit floats through the wake. The
       code is to be set under PD.
   * - R17
     - The boosted loop could ring through the boost.
     - risks wake_time
     - Top-code capacitance switched in during boost.
     - buf_ac held in boost, own row buf_pm_boost
     - See the README table (buf_pm_boost).
   * - R18
     - Units sized for the lowest code of their range left the top code short of margin.
     - risks buf_pm
     - Units on CODE11 to CODE13 sized for the top code of their range.
     - buf_ac at codes 2047, 4095, 8191, 16383
     - 38.9, 44.0, 48.8 deg at tt, 43.1, 47.4, 52.0 deg at ss_cold and 33.6, 39.7,
       45.4 deg at ff_hot at codes 2047, 4095, 8191 (`signoff sim` buf_ac). Missed at 2047
       and 4095; own row buf_pm_codes, listed.
   * - R19
     - A follower with its body on VSS lacks headroom at ss_cold, code 16383.
     - risks accuracy at ss_cold
     - Follower in deep n-well with its body on its source.
     - accuracy at ss_cold
     - Smallest VDD − x 0.16 V at ss_cold, code 16383 (buf_ac block run).
   * - R20, R25
     - Measured VBIAS spans are twice the estimates, and a unity path cannot keep x in its
       window.
     - blocks accuracy at ff_hot
     - d held by the driven cascode; x kept in its window by the slow servo.
     - accuracy prints d − VDREF
     - d − VDREF +9.7 mV at ff_hot, code 16 (buf_ac block run); x 0.103 V above VDREF there.
   * - R21
     - A power-on hold applied to the master would stop Im.
     - blocks startup_ramp
     - SLEEP never reaches the master's gate lines or start-up branch.
     - master_ramp block runs
     - Im within 0.6% when SLEEP falls at tt and ss_cold, −10.4% at ff_hot.
   * - R22, R23
     - The end of boost kicks the summing node, and a current-switched follower drops its
       pole.
     - blocks wake_time
     - Follower width switched at constant current; a small capacitor returns the charge
       through the replica's gate-drain overlap.
     - wake prints boost_error_pct; own row boost_error
     - boost_error within 13.3% at every corner (whole run) after the wide follower idles
       while open and the cancel capacitor moved to the switch line.
   * - R24
     - A servo on d leaves a tail.
     - blocks wake_op
     - The servo acts on x, behind the cascode.
     - own row wake_op
     - See the README table (wake_op).
   * - R26
     - The wake budget allowed too long a boost.
     - risks wake_time
     - Boost about 1 us, 1.30 us at ss_cold (master block run).
     - wake prints boost_us
     - See the README table.
