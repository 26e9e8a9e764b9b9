* typed out by cells/hb_reg.py
.subckt hb_reg VDD VSS PD SSEN RAISE VBP VBN VNREF VSN VSNS READY

* control logic, long devices against leakage at ff, 70 c
xpd_inv_p pd_b PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage
xpd_inv_n pd_b PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage
xssen_inv_p ssen_b SSEN VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage
xssen_inv_n ssen_b SSEN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage
xraise_inv_p raise_b RAISE VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage
xraise_inv_n raise_b RAISE VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage
xoff_pa off pd_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage
xoff_pb off SSEN VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage
xoff_na off pd_b off_mid VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xoff_nb off_mid SSEN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xoff_inv_p off_b off VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage
xoff_inv_n off_b off VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage

* vsn tie, on under pd, without ssen, and until armed
xunarmed_pa unarmed_mid armed VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ doubled for the series pair
xunarmed_pb unarmed q unarmed_mid VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ doubled for the series pair
xunarmed_na unarmed armed VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage
xunarmed_nb unarmed q VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage
xrelease_p release unarmed VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage
xrelease_n release unarmed VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage
xtie_logic_pa tie release VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage
xtie_logic_pb tie off_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage
xtie_logic_na tie release tie_logic_mid VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xtie_logic_nb tie_logic_mid off_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair

* tail lift while raise is high after ready
xlift_pa lift_b RAISE VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage
xlift_pb lift_b q VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage
xlift_na lift_b RAISE lift_mid VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair
xlift_nb lift_mid q VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series pair

* preset while raise is high before ready
xpreset_pa preset_mid raise_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ doubled for the series pair
xpreset_pb preset q preset_mid VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ doubled for the series pair
xpreset_na preset raise_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage
xpreset_nb preset q VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage
xpreset_inv_p preset_b preset VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage
xpreset_inv_n preset_b preset VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage

* holdup
xhold_switch hold_src off VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drops under a millivolt at 6 ua
xhold VSN VBP hold_src VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two bias units, 2 ua
xhold_extra_switch extra_src preset_b hold_src VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, small drop at 4 ua
xhold_extra VSN VBP extra_src VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ triples the holdup while vsn charges

* ota tail
xtail_switch tail_src off VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide to keep the tail in saturation at 1.62 v
xtail_1 tail_1 VBP tail_src VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two strings of five units give 0.4 im
xtail_2 tail_2 VBP tail_1 VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail stack
xtail_3 tail_3 VBP tail_2 VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail stack
xtail_4 tail_4 VBP tail_3 VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail stack
xtail_5 tail VBP tail_4 VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail stack
xlift_switch lift_src lift_b tail_src VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xlift_top lift_stack VBP lift_src VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two series units raise the tail by im/2
xlift_bottom tail VBP lift_stack VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second series unit

* ota
xin_sense mirror VSNS tail VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, long for output resistance
xin_ref shunt_gate VNREF tail VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xin_sense
xload_diode mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for output resistance
xload_out shunt_gate mirror VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xload_diode

* shunt
xshunt VSN shunt_gate VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ weak inversion up to 12 ua
xshunt_clamp shunt_gate off VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no current to carry
xtie VSN tie VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=1 m=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, about 60 ohm when on

* shunt gate preset, a diode copy of the shunt at the normal holdup
xcopy_switch copy_src preset_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
xcopy_source copy VBP copy_src VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xhold
xcopy copy copy VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to xshunt
xpreset copy preset shunt_gate VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* compensation in 1 pf units
xmiller_1 shunt_gate VSN sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 2 pf puts the unity gain near 0.26 mhz
xmiller_2 shunt_gate VSN sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ miller unit
xrail_1 VSN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 4 pf on vsn
xrail_2 VSN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ rail unit
xrail_3 VSN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ rail unit
xrail_4 VSN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ rail unit

* ready comparator, an unbalanced pair that trips about 50 mv below vnref
xcomp_source comp_sw VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit, im
xcomp_switch comp_tail q comp_sw VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off once ready is set
xcomp_sense comp_mirror VSN comp_tail VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the tail in saturation at 1.62 v
xcomp_ref comp_out VNREF comp_tail VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, n vt ln 4 of offset
xcomp_diode comp_mirror comp_mirror VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror
xcomp_load comp_out comp_mirror VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xcomp_diode
xcomp_clear comp_out q VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the second stage off after ready
xgain set_b comp_out VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage
xgain_load set_b VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit, carries current only while tripping
xgain_hold set_b pd_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds set_b high under pd

* arming
* vsn and vnref both start at vss, where the comparator already reads tripped. vsn is
* therefore held at vss until the sense side carries 2/3 of the tail, which happens once
* vnref is about 80 mv up, and ready can set only after that.
xarm_copy arm_b comp_mirror VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the sense side current
xarm_top arm_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two strings of three units give 2/3 of the tail
xarm_middle arm_2 VBP arm_1 VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
xarm_bottom arm_b VBP arm_2 VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
xarm_hold arm_b pd_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds arm_b high under pd

* enable, charged by im/2 once im flows, so that the comparator has settled before
* either latch can be set
xenable_1 enable_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two series units give im/2
xenable_2 enable VBP enable_1 VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
xenable_clear enable PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no current to carry
xenable_cap enable VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff, about 0.1 us at im/2

* arm latch, cleared by pd and on power-up
* both latches are set only through an nfet on enable, and their capacitors hold them
* cleared while the supply is too low for the logic
xarm_request_p arm_request arm_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage
xarm_request_n arm_request arm_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage
xarmedb_pa armedb_mid arm_request VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up
xarmedb_pb armed_b armed armedb_mid VDD sky130_fd_pr__pfet_01v8 l=0.5 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up
xarmedb_na armedb_low arm_request VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the latch
xarmedb_enable armed_b enable armedb_low VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the latch
xarmedb_nb armed_b armed VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down
xarmed_pa armed_mid PD VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xarmed_pb armed armed_b armed_mid VDD sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xarmed_na armed PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down
xarmed_nb armed armed_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down
xarmed_hold armed_b VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff, outweighs leakage on a 10 us ramp
xarmed_clear armed VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff

* go is high once armed and tripped
xgo_pa go_mid set_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ doubled for the series pair
xgo_pb go armed_b go_mid VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1.68 nf=1 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ doubled for the series pair
xgo_na go set_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage
xgo_nb go armed_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage

* ready latch, set by go or at once without ssen, cleared by pd and on power-up
xqb_pa qb_1 go VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=3 nf=1 m=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong pull-up
xqb_pb qb_2 ssen_b qb_1 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=3 nf=1 m=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong pull-up
xqb_pc q_b q qb_2 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=3 nf=1 m=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong pull-up
xqb_na qb_low go VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the latch
xqb_enable q_b enable qb_low VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the latch
xqb_nb q_b ssen_b VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down
xqb_nc q_b q VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down
xq_pa q_mid PD VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xq_pb q q_b q_mid VDD sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xq_na q PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down
xq_nb q q_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down
xq_hold q_b VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff, outweighs leakage on a 10 us ramp
xq_clear q VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff

* output buffer
xready_inv_p ready_b q VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage
xready_inv_n ready_b q VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage
xready_p READY ready_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the wire to the master
xready_n READY ready_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the wire to the master

* wire loads
cw_shunt_gate shunt_gate VSS 5f
cw_copy copy VSS 2f
.ends hb_reg
