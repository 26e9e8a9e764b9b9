.subckt hb_buf VDD VSS PD READY BOOST RAISE VBP VBN VDREF IB IB2 CODE10 CODE11 CODE12 CODE13 VSN VBFB VBIAS

* mode logic
xinv_pd_n pd_b PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_pd_p pd_b PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage
xsettle_n settle_slow pd_b VSS VSS sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved, about 0.6 us after pd falls at tt
xsettle_p settle_slow pd_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsettle_cap settle_slow VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24 m=2 mult=2
xsettle_inv_n settled settle_slow VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsettle_inv_p settled settle_slow VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold until ready and the presets have had their time
* with ssen at 0 ready comes within a few hundred ns of pd, before the presets are up
xnand_hold_n1 hold READY hold_mid VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_hold_n2 hold_mid pd_b hold_low VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_hold_n3 hold_low settled VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_hold_p1 hold READY VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_hold_p2 hold pd_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_hold_p3 hold settled VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slow edges after the release
xslow_n hold_slow hold_b VSS VSS sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved, so the follower switch closes over about 200 ns
xslow_p hold_slow hold_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xslow_cap hold_slow VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xinv_hold_n hold_b hold VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_hold_p hold_b hold VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnor_preset_n1 preset PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_preset_n2 preset ready_late VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_preset_p1 preset_mid PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor_preset_p2 preset ready_late preset_mid VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdelay_n ready_slow hold_b VSS VSS sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved, with the capacitor below it holds the presets about 250 ns past ready
xdelay_p ready_slow hold_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay_cap ready_slow VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24 m=1 mult=1
xdelay_inv_n ready_late ready_slow VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay_inv_p ready_late ready_slow VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnor_late_n1 preset_late PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_late_n2 preset_late ready_late VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_late_p1 late_mid PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor_late_p2 preset_late ready_late late_mid VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinv_late_n preset_late_b preset_late VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_late_p preset_late_b preset_late VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_preset_n preset_b preset VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_preset_p preset_b preset VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_fast_n1 fast_b hold fast_mid VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_fast_n2 fast_mid pd_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_fast_p1 fast_b hold VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_fast_p2 fast_b pd_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_boost_n boost_b BOOST VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_boost_p boost_b BOOST VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnor_wide_n1 wide_on boost_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_wide_n2 wide_on hold VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_wide_p1 wide_mid boost_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor_wide_p2 wide_on hold wide_mid VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnand_load_n1 load_all boost_b load_mid VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_load_n2 load_mid hold_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_load_p1 load_all boost_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_load_p2 load_all hold_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* driven cascode, bodies on their sources in deep n-well
xcascode IB gate d d sky130_fd_pr__nfet_01v8_lvt l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode IB2 IB2 VDREF VDREF sky130_fd_pr__nfet_01v8_lvt l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the cascode at the same current
xdiode_cap IB2 VDREF sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ holds the gate reference above the gain stage at low codes

* gain stage on vdref - d, flat to a few mhz
xamp_d gate d amp_tail VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp_ref amp_mirror VDREF amp_tail VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp_load amp_mirror amp_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp_copy gate amp_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, so the mirror diode sits near the output level and the pair sees equal drains
xamp_tail amp_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ im/2
xgain gate IB2 VSS sky130_fd_pr__res_high_po w=0.35 l=330 $ gain of about 5 with the pair at im/4 each

* replica
xreplica d VBFB VSN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 m=620 mult=620 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the output device's own line

* summing node capacitance
xcap_x IB x_lead sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcap_10 IB bottom_10 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2 mult=2 $ codes below 1024 only, where the replica's gate-drain zero sits closest to the crossing
xcap_11 IB bottom_11 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1 mult=1
xcap_12 IB bottom_12 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2 mult=2
xcap_13 IB bottom_13 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4 mult=4
xcancel IB load_all sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ takes back the charge that the opened wide source pushes onto the follower gate when boost ends

* lead of the fixed unit, a zero near 110 kHz that tracks the crossing over the passive
* corners; shorted while raise is high, so the end of boost sees the unit whole
xlead x_lead VSS VSS sky130_fd_pr__res_high_po w=0.35 l=150
xlead_short x_lead RAISE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit switches
* an open unit leaves its bottom plate floating on the leakage of its switch, so it closes
* with no step on the plate and no charge into the summing node
xnor_10_n1 select_10 CODE10 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_10_n2 select_10 CODE11 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_10_n3 select_10 CODE12 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_10_n4 select_10 CODE13 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_10_p1 select_10_m1 CODE10 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor_10_p2 select_10_m2 CODE11 select_10_m1 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor_10_p3 select_10_m3 CODE12 select_10_m2 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor_10_p4 select_10 CODE13 select_10_m3 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xswitch_10 bottom_10 select_10 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xor_11_n1 select_11_b CODE11 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xor_11_n2 select_11_b load_all VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xor_11_p1 select_11_mid CODE11 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xor_11_p2 select_11_b load_all select_11_mid VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xor_11_inv_n select_11 select_11_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xor_11_inv_p select_11 select_11_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch_11 bottom_11 select_11 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xor_12_n1 select_12_b CODE12 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xor_12_n2 select_12_b load_all VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xor_12_p1 select_12_mid CODE12 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xor_12_p2 select_12_b load_all select_12_mid VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xor_12_inv_n select_12 select_12_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xor_12_inv_p select_12 select_12_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch_12 bottom_12 select_12 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xor_13_n1 select_13_b CODE13 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xor_13_n2 select_13_b load_all VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xor_13_p1 select_13_mid CODE13 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xor_13_p2 select_13_b load_all select_13_mid VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xor_13_inv_n select_13 select_13_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xor_13_inv_p select_13 select_13_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch_13 bottom_13 select_13 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level shift across the coupling capacitor, bottom plate on the summing node
xcouple follower_gate IB sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4 mult=4

* servo centring the summing node on the diode level
* charge it puts on the follower gate also lifts the summing node, so its transconductance must
* stay well under the replica's at the lowest code; the tail is a fixed fraction of a nanoampere
* the pair is thick oxide, so its tail sits 0.57 to 0.8 v below x: the follower gate can then
* go the 0.45 v below x that code 16 needs with fast devices at 70 c, and the x side keeps
* its drain-source voltage with x near vdd - 0.2 v at ss_cold, code 16383
xservo_x servo_load IB servo_tail VSS sky130_fd_pr__nfet_g5v0d10v5 l=4 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xservo_ref servo_out IB2 servo_tail VSS sky130_fd_pr__nfet_g5v0d10v5 l=4 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xservo_block follower_gate follower_gate servo_out servo_out sky130_fd_pr__nfet_01v8_lvt l=0.5 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, so a follower gate below the tail (ssen at 0, code 1) cannot draw the tail through the reference device
xservo_load servo_load servo_load VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ not lvt, whose leakage matches the tail at ff_hot
xservo_copy follower_gate servo_load VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xservo_tail servo_tail servo_bias VSS VSS sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xservo_bias servo_bias servo_bias VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xservo_feed servo_bias servo_top VDD VDD sky130_fd_pr__pfet_01v8 l=8 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1/600 of the top diode
xservo_top servo_top servo_top VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=16 nf=1 m=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ a servo still pulling after the wake moves the output by its current over the code current
xservo_source servo_top VBN VSS VSS sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about im/20

* follower, width switched at constant current
* sixteen times the width during boost raises its gate-source voltage by n vt ln 16 when boost
* ends, as the replica needs, so neither the follower gate nor the summing node has to move
xfollower follower_drain follower_gate VBIAS VBIAS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=5 nf=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfollower_wide VDD follower_gate wide_source wide_source sky130_fd_pr__nfet_01v8_lvt l=0.5 w=5 nf=1 m=120 mult=120 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfollower_switch follower_drain hold_slow VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwide_switch wide_source wide_on VBIAS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ in the source, where opening it moves the gate far less than a drain switch swinging from vdd
xwide_keep wide_source VBN VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=0.5 nf=1 m=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ im/4, so the open source settles within a few hundred ns and its slow rise does not lift the follower gate
xfollower_sink VBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four im units
xclamp VBIAS hold VSS VSS sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, until ready, so nothing returns into vsn while it charges

* vsn hand-off
* boost ends with an abrupt fall of the replica and output currents, about 2 im out of vsn;
* the rising edge of boost_b through this rc puts a decaying current of the same size into vsn,
* so the regulator sees a ramp instead of a step (and the opposite at the start of boost)
xhandoff_res handoff boost_b VSS sky130_fd_pr__res_high_po w=0.35 l=720
xhandoff_cap handoff VSN sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* presets after pd falls
* the summing node starts from copies of the cascode diode and the follower gate from a stack on
* vsn near the boost densities, so the loop starts near its boost state. All three are held about
* 250 ns past the release while vbias rises, whose step would otherwise kick d through the
* replica's gate-drain overlap
xpreset_x_n IB preset x_top VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreset_x_p IB preset_b x_top VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_switch top_feed preset_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfast_switch fast_feed fast_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtop_source x_top VBP top_feed VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ im
xtop_fast x_top VBP fast_feed VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ seven im more until ready, so the summing node and its units are up in time at ss_cold
xtop_diode x_top x_top VDREF VDREF sky130_fd_pr__nfet_01v8_lvt l=1 w=4 nf=1 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the cascode, at the density that leaves x near the servo target after the wake
xpreset_d_n d preset_late VDREF VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so the charge that vbias pushes through the replica overlap at the release goes to vdref
xpreset_d_p d preset_late_b VDREF VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpreset_g_n follower_gate preset preset_out VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage onto the follower gate
xpreset_g_p follower_gate preset_b preset_out VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, because near 1.1 V at ss_cold the regular pair of this gate is almost off
xstack_switch stack_feed preset_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstack_source stack_top VBP stack_feed VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ im
xstack_fast stack_mid VBP fast_feed VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ six im more into the replica gates until ready, past the follower, because at ss_cold im starts only about 1 us before ready
xstack_follower stack_top stack_top stack_mid stack_mid sky130_fd_pr__nfet_01v8_lvt l=0.5 w=5 nf=1 m=32 mult=32 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ follower density in boost
xstack_replica stack_mid stack_mid VSN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 m=1240 mult=1240 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half the replica density, because this diode's drain sits near 0.35 v where the replica's sits near 0.6 v

* preset buffer
* the follower gate carries several picofarads, which the stack's own im would take microseconds
* to charge at ss_cold, so a follower amplifier at eight im copies the stack level onto it
xpreset_plus preset_mirror stack_top preset_tail VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=16 nf=1 m=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt and wide, so the stack level with ssen at 0 (about 0.55 v at ff_hot) leaves the tail saturated
xpreset_minus preset_out preset_out preset_tail VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=16 nf=1 m=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpreset_load preset_mirror preset_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=8 nf=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, so the mirror leaves the input pair in saturation at ss_cold
xpreset_copy preset_out preset_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=8 nf=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpreset_off preset_mirror preset VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpreset_cut preset_tail preset preset_sink VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpreset_sink preset_sink VBN VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreset_rest preset_out preset_b VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the open output low, where the lvt copy's leakage cannot lift it and reach the follower gate

* power-down pulls
xoff_x IB PD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage into the summing node
xoff_d d PD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_ib2 IB2 PD VDREF VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the diodes' wells sit on vdref, so their drains go there too and carry nothing
xoff_gate follower_gate PD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_servo servo_tail PD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_top x_top PD VDREF VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_stack stack_top PD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_wide wide_source PD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends hb_buf
