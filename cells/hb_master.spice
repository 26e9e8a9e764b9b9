.subckt hb_master VDD VSS PD READY IM_SPL IM_P IM_N BOOST RAISE SLEEP

* widlar core
xmref vgn vgn VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=16 nf=1 m=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ w/l 8 keeps the pair near weak inversion
xmpair vgp vgn nr VSS sky130_fd_pr__nfet_01v8 l=2 w=16 nf=1 m=8 mult=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ eight units of xmref, so im is ln(8) n vt over r
xrpair1 nr nrm VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ two halves, about 70 kohm for im near 1 ua
xrpair2 nrm VSS VSS sky130_fd_pr__res_high_po w=0.35 l=35
xpref vgn vgp VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight units of im/8, strong inversion for matching
xpdio vgp vgp VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* im copies
xcspl IM_SPL vgn VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=16 nf=1 m=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same unit as xmref
xcp IM_P vgn VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=16 nf=1 m=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcn IM_N vgp VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* s is precharged under pd and rides up with vdd on a supply ramp, so the injector fires on both
* wake paths. the power-on hold never reaches this branch, or im would never start.
xsdet s vgn VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=8 nf=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about im/2 once running, clears s fast
xspre s pdb VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcsup s VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 ff
xsinj vgp s sj VSS sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few microamperes while s is high
xsen sj pdb vgn VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down
xipd_n pdb PD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic at l=1 against leakage at ff_hot
xipd_p pdb PD VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffn vgn PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffp vgp pdb VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wake sequence: supply and start-up detect, sleep, boost timer, raise timer

* supply detector
* det sits one xpdio unit below vdd once the supply carries the sink, and xvread trips an nfet
* threshold above that, near 1.48 v at tt, 1.56 v at ss_cold and 1.37 v at ff_hot on a slow ramp
xvdio det det VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a unit of xpdio at its current density
xvsink det vgn VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ im/8
xvread lowb det VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=8 nf=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvload lowb vgp VDD VDD sky130_fd_pr__pfet_01v8 l=16 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about im/32

* sleep
* hcap integrates im/8 once the supply is up and the injector has stopped, and trips after about
* 0.6 us at the full current. a low im, as on a fast ramp, lengthens the hold by itself.
xilow_n supply_ok lowb VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xilow_p supply_ok lowb VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xisclr_n started s VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xisclr_p started s VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xghold_n1 hold pdb ghold_1 VSS sky130_fd_pr__nfet_01v8 l=1 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xghold_n2 ghold_1 supply_ok ghold_2 VSS sky130_fd_pr__nfet_01v8 l=1 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xghold_n3 ghold_2 started VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xghold_p1 hold pdb VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xghold_p2 hold supply_ok VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xghold_p3 hold started VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhchg hchs vgp VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ im/8
xhsw hcap hold hchs VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchold hcap VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 0.6 us at im/8
xhdis hcap hold VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xihtrip_n hold_live hcap VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xihtrip_p hold_live hcap VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xiawake_n awake hold_live VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiawake_p awake hold_live VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xisleep_n SLEEP awake VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisleep_p SLEEP awake VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost timer
* im/8 charges tcap from ready and an inverter ends boost at its trip point, about 0.45 vdd.
* tcap then runs on to vdd, where the copy stops drawing current, so the timer idles at zero.
xgchg_n1 chgb READY gchg_1 VSS sky130_fd_pr__nfet_01v8 l=1 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgchg_n2 gchg_1 awake VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgchg_p1 chgb READY VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgchg_p2 chgb awake VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtchg tchs vgp VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit of xpdio, im/8
xtsw tcap chgb tchs VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctim tcap VSS sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 $ about 1 us to the trip point at tt
xtdis tcap SLEEP VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xitrip_n boost_live tcap VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xitrip_p boost_live tcap VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* raise timer
* the same ramp again from the end of boost holds raise about 1 us longer
xrchg rchs vgp VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ im/8
xrsw rcap boost_live rchs VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcrai rcap VSS sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8
xrdis rcap SLEEP VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirtrip_n raise_live rcap VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirtrip_p raise_live rcap VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* outputs
xgboost_n1 boostb READY gboost_1 VSS sky130_fd_pr__nfet_01v8 l=1 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgboost_n2 gboost_1 awake gboost_2 VSS sky130_fd_pr__nfet_01v8 l=1 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgboost_n3 gboost_2 boost_live VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgboost_p1 boostb READY VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgboost_p2 boostb awake VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgboost_p3 boostb boost_live VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiboost_n BOOST boostb VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiboost_p BOOST boostb VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgraise_n1 raiseb awake graise_1 VSS sky130_fd_pr__nfet_01v8 l=1 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgraise_n2 graise_1 raise_live VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgraise_p1 raiseb awake VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgraise_p2 raiseb raise_live VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiraise_n RAISE raiseb VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiraise_p RAISE raiseb VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cw_vgn vgn VSS 5f
cw_vgp vgp VSS 5f
cw_hcap hcap VSS 5f
cw_tcap tcap VSS 5f
cw_rcap rcap VSS 5f
.ends hb_master
