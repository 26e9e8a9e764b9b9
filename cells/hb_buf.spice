.subckt hb_buf VDD VSS PD READY BOOST VBP VBN VDREF IB IB2 CODE10 CODE11 CODE12 CODE13 VSN VBFB VBIAS

* mode logic
xinv_pd_n pd_b PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_pd_p pd_b PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xnand_hold_n1 hold READY hold_mid VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_hold_n2 hold_mid pd_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_hold_p1 hold READY VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_hold_p2 hold pd_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnor_preset_n1 preset PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_preset_n2 preset READY VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_preset_p1 preset_mid PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnor_preset_p2 preset READY preset_mid VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_preset_n preset_b preset VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_preset_p preset_b preset VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* cascode pair, bodies on their sources in deep n-well
xcascode IB IB2 d d sky130_fd_pr__nfet_01v8_lvt l=4 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, so d hardly moves while x lands away from vg after a wake
xdiode IB2 IB2 VDREF VDREF sky130_fd_pr__nfet_01v8_lvt l=4 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the cascode

* replica
xreplica d VBFB VSN VSS hb_outn

* presets to vdref, open under pd
xpreset_x_n IB preset VDREF VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpreset_x_p IB preset_b VDREF VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ transmission gate, the nfet alone is weak at 0.9 v and 1.62 v supply
xpreset_d_n d preset VDREF VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpreset_d_p d preset_b VDREF VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as for x

* capacitance on x
xcap_x IB VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 56 deg at code 16 with the lead capacitor
xcap_10 IB code_10 sky130_fd_pr__cap_mim_m3_1 w=17 l=17 m=1 mult=1 $ binary units follow the replica gm from code 1024 up
xcap_11 IB code_11 sky130_fd_pr__cap_mim_m3_1 w=17 l=17 m=2 mult=2
xcap_12 IB code_12 sky130_fd_pr__cap_mim_m3_1 w=17 l=17 m=4 mult=4
xcap_13 IB code_13 sky130_fd_pr__cap_mim_m3_1 w=17 l=17 m=8 mult=8
xswitch_10 code_10 CODE10 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_11 code_11 CODE11 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_12 code_12 CODE12 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_13 code_13 CODE13 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 25 ns with 4.6 pf

* level shift across the coupling capacitor
* the bottom plate sits on x, where its parasitic only adds to the loop capacitor
xcouple follower_gate IB sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf, sets how far x lands from vg after a wake
xlead follower_gate d sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pf, feeds d forward past the replica drain pole
xpreset_gate follower_gate hold VBN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vbn tracks the follower gate over corners

* slow servo holding x at vg
* every servo current flows through the coupling capacitor into x and adds to the replica current, so the servo is kept weak
xtail tail IB2 VDREF VDREF sky130_fd_pr__nfet_01v8_lvt l=8 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about ib/10, so the servo gm follows the code
xfloor_a tail VBN floor_1 VSS sky130_fd_pr__nfet_01v8 l=20 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four in series sink a few na, above the lvt mirror leakage at low codes
xfloor_b floor_1 VBN floor_2 VSS sky130_fd_pr__nfet_01v8 l=20 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor_c floor_2 VBN floor_3 VSS sky130_fd_pr__nfet_01v8 l=20 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor_d floor_3 VBN VSS VSS sky130_fd_pr__nfet_01v8 l=20 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xservo_x servo_a IB tail tail sky130_fd_pr__nfet_01v8_lvt l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xservo_vg servo_b IB2 tail tail sky130_fd_pr__nfet_01v8_lvt l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the diode width keeps the tail saturated
xload_a servo_a servo_a VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 m=64 mult=64 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_b servo_b servo_b VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 m=64 mult=64 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt leaves the pair 0.3 v of drain headroom at ss_cold
xout_a follower_gate servo_a VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_b servo_m servo_b VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/64 of each side, so servo current while it slews stays under 1% of ib
xmirror_diode servo_m servo_m VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_out follower_gate servo_m VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, for low leakage on the follower gate

* follower
xfollower_switch follower_drain hold VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the follower while vbias is clamped
xfollower follower_drain follower_gate VBIAS VBIAS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=8 nf=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 ua puts its pole well above the code 16383 loop
xfollower_sink VBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two im units, so vbias falls fast enough at the end of boost
xclamp VBIAS hold VSS VSS sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak clamp

* wire loads
cw_IB IB VSS 5f
cw_d d VSS 5f
cw_IB2 IB2 VSS 5f
cw_follower_gate follower_gate VSS 5f
.ends hb_buf
