.subckt hb_reg VDD VSS PD SSEN RAISE VBP VBN VNREF VSN VSNS READY

* power-down
xawake_p awake PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l=0.5 against leakage at ff, 70 c
xawake_n awake PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mode latch
* unshift is set only while PD is high and SSEN is low, and SSEN high clears it at any
* time. A fall of SSEN while awake is therefore ignored until the next PD, and a rise
* enters the shifted mode at once. Holding a rise too would leave the awake operating
* point with SSEN high undefined, and the benches then land in either mode.
xsample_pa sample_1 SSEN VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsample_pb unshift awake sample_1 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsample_n unshift SSEN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xshift_p shift unshift VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xshift_n shift unshift VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_p unshift shift VDD VDD sky130_fd_pr__pfet_01v8 l=8 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, overdriven by both sample paths
xkeep_n unshift shift VSS VSS sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak

* off under pd or unshifted
xoff_pa off awake VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff_pb off shift VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff_na off awake off_1 VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff_nb off_1 shift VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switched supply
xsupply supply off VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 10 mv at the 10 ua of a wake

* holdup
xhold VSN VBP supply VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two bias units, 2 im
xhold_switch extra preset_b supply VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_extra VSN VBP extra VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ triples the holdup while vsn charges

* ota tail
xtail_1 tail_1 VBP supply VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two strings of five units, 0.4 im
xtail_2 tail_2 VBP tail_1 VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_3 tail_3 VBP tail_2 VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_4 tail_4 VBP tail_3 VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_5 tail VBP tail_4 VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlift_switch lift lift_b supply VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlift_1 lift_1 VBP lift VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two series units add im/2
xlift_2 tail VBP lift_1 VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ota input quad
xin_sense_a mirror VSNS tail VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, long for output resistance
xin_ref_a shunt_gate VNREF tail VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_b shunt_gate VNREF tail VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_sense_b mirror VSNS tail VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ota load
xload_diode mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for output resistance
xload_out shunt_gate mirror VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shunt and tie
xshunt VSN shunt_gate VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ weak inversion up to 12 ua
xshunt_clear shunt_gate off VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtie VSN armed_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=1 m=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 60 ohm, carries the output current when unshifted

* shunt gate preset
* the shunt gate starts from a diode copy of the shunt at the normal holdup, so VSN does
* not run past vnref while the ota slews.
xcopy_switch copy_supply preset_b supply VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_source copy VBP copy_supply VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xhold
xcopy copy copy VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to xshunt
xpreset_switch copy preset shunt_gate VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* miller units
xmiller_1 shunt_gate VSN sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ 0.5 pf units, four give 2 pf
xmiller_2 shunt_gate VSN sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xmiller_3 shunt_gate VSN sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xmiller_4 shunt_gate VSN sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* rail units
xrail_1 VSN VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xrail_2 VSN VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xrail_3 VSN VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xrail_4 VSN VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xrail_5 VSN VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xrail_6 VSN VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xrail_7 VSN VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xrail_8 VSN VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* ready comparator
* an unbalanced pair trips about 25 mv below vnref. With VSN tied at VSS and vnref still
* low it already reads tripped, so it must first see VSN low (arming) before it may set READY.
xcomp_source comp_supply VBP supply VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 im, slews 0.2 pf of wiring on comp_out
xcomp_switch comp_tail READY comp_supply VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off once ready
xcomp_sense comp_mirror VSN comp_tail VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the tail in saturation at 1.62 v
xcomp_ref comp_out VNREF comp_tail VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the sense side, n vt ln 2 of offset
xcomp_diode comp_mirror comp_mirror VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp_load comp_out comp_mirror VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp_clear comp_out READY VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcomp_clear_arm comp_out armed_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low until armed, so a slow fall cannot trip

* trip stage, held off until armed
* The comparator is switched off and cleared by READY, and from then on trip_b is held low
* with its load cut. Switched by q, it closed a loop from q back to its own set input, and an
* operating point could settle with q half set (0.7 V), below the threshold of q_b, and READY low.
xtrip trip_b comp_out VSS VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, trips early in the rise of comp_out
xtrip_cut trip_supply READY VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off once ready
xtrip_load trip_b VBP trip_supply VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ im, flows only while tripping
xtrip_keep trip_b READY VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrip_hold trip_b armed VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* arm stage, low once the sense side carries 2/3 of the tail
* copy and string run at twice and four times Im, so arm_b slews its wiring at 2 Im.
xarm_copy arm_b comp_mirror VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the sense side
xarm_string arm_b VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 im, 2/3 of the tail on the sense side arms
xarm_hold arm_b awake VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* arm latch, armed = nand(arm_b, armed_b, q_b) and armed_b = nand(awake, shift, armed)
* armed_b holds the tie on. READY also sets the latch, so that an operating point with
* READY high releases VSN.
xarmed_pa armed arm_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmed_pb armed armed_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmed_pc armed q_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmed_na armed arm_b armed_1 VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1.26 nf=1 m=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ tripled for the series stack
xarmed_nb armed_1 armed_b armed_2 VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1.26 nf=1 m=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xarmed_nc armed_2 q_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1.26 nf=1 m=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xarmed_b_pa armed_b awake VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmed_b_pb armed_b shift VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmed_b_pc armed_b armed VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmed_b_na armed_b awake armed_3 VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1.26 nf=1 m=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xarmed_b_nb armed_3 shift armed_4 VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1.26 nf=1 m=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xarmed_b_nc armed_4 armed VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1.26 nf=1 m=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xarmed_clear armed VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff, clears the latch on a supply ramp

* ready latch, q = nand(trip_b, shift, q_b) and q_b = not(awake and (q or READY))
* unshifted, q is already set under PD, so READY rises as soon as PD falls. READY holds q_b
* low by itself, so that a nodeset on READY sets the latch in an operating point; through the
* extracted core a nodeset on the output of a separate inverter left the latch half set.
xq_pa q trip_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq_pb q shift VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq_pc q q_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq_na q trip_b q_1 VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1.26 nf=1 m=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ tripled for the series stack
xq_nb q_1 shift q_2 VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1.26 nf=1 m=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xq_nc q_2 q_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1.26 nf=1 m=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xq_b_pa q_b awake VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq_b_pb q_b q q_4 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq_b_pc q_4 READY VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq_b_na q_b awake q_3 VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq_b_nb q_3 q VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq_b_nc q_3 READY VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq_b_hold q_b VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff, clears the latch on a supply ramp

* ready out
xready_p READY q_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the wire to the master and the buffer
xready_n READY q_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preset while raise is high and ready is not
xpreset_b_pa preset_b RAISE VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpreset_b_pb preset_b q_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpreset_b_na preset_b RAISE preset_1 VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpreset_b_nb preset_1 q_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpreset_p preset preset_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpreset_n preset preset_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail raise while raise is high after ready
* lift_b rises at Im into 0.5 pf, so the tail falls back over about a microsecond. An abrupt
* step couples through the input pair into vnref and moves VSN by several millivolts.
xlift_b_source lift_b_supply VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ im
xlift_b_pa lift_b RAISE lift_b_supply VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlift_b_pb lift_b q lift_b_supply VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlift_b_na lift_b RAISE lift_b_1 VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlift_b_nb lift_b_1 q VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlift_b_hold lift_b awake VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlift_b_cap lift_b VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* parking under pd
* every node below the open supply switch, or between bias units whose gates sit on VBP
* at VDD, gets its own switch to a rail. Off currents alone leave ngspice without an
* operating point at ss_cold. These nodes are parked at VDD, because parking the supply
* at VSS puts the off current of xsupply (81 nA at ff_hot) on VSS. The two tails go to VSS,
* so neither input pair conducts.
xpark_supply supply awake VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_tail_1 tail_1 awake VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_tail_2 tail_2 awake VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_tail_3 tail_3 awake VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_tail_4 tail_4 awake VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_extra extra awake VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_lift lift awake VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_lift_1 lift_1 awake VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_copy_supply copy_supply awake VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_lift_b_supply lift_b_supply awake VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_tail tail off VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_comp_tail comp_tail off VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends hb_reg
