* typed out by cells/hb_master.py
.subckt hb_master VDD VSS PD READY IM_SPL IM_P IM_N BOOST RAISE SLEEP

* widlar core
xmref vgn vgn VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=16 nf=1 m=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ w/l 8 keeps the pair near weak inversion
xmpair vgp vgn nr VSS sky130_fd_pr__nfet_01v8 l=2 w=16 nf=1 m=8 mult=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ eight units of xmref
xrpair1 nr nrm VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ two halves set im near 1 ua
xrpair2 nrm VSS VSS sky130_fd_pr__res_high_po w=0.35 l=35
xpref vgn vgp VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight units of im/8, strong inversion for matching
xpdio vgp vgp VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* im copies
xcspl IM_SPL vgn VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=16 nf=1 m=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same unit as xmref
xcp IM_P vgn VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=16 nf=1 m=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same unit as xmref
xcn IM_N vgp VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* s is precharged under pd and follows vdd on a supply ramp through csup, so the injector
* fires on both wake paths. xsdet clears it once im flows, and the latches stay reset until then.
xsdet s vgn VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=8 nf=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about im/2 once running, clears s fast
xspre s pdb VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcsup s VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 ff
xsinj vgp s sj VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a few microamperes while s is high
xsen sj pdb vgn VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down pulls
xoffn vgn PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffp vgp pdb VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* timer
xtchg tchs vgp VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, im/8
xtchgsw tcap chgb tchs VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctim tcap VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ 1.7 pf with the comparator gates sets about 2 us
xtdis tcap PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* thresholds
* the threshold is im/8 through res_high_po and the ramp is im/8 into mim, so the boost width
* is r times c and does not depend on im.
* threshold and comparator copies are never switched off, because cutting them kicks vgp and dips im
xtref vth2 vgp VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ im/8
xrt1 vth2 rt11 VSS sky130_fd_pr__res_high_po w=0.35 l=124 $ 125 kohm units, vth1 at 8, vth2 at 12
xrt2 rt11 rt10 VSS sky130_fd_pr__res_high_po w=0.35 l=124
xrt3 rt10 rt9 VSS sky130_fd_pr__res_high_po w=0.35 l=124
xrt4 rt9 vth1 VSS sky130_fd_pr__res_high_po w=0.35 l=124
xrt5 vth1 rt7 VSS sky130_fd_pr__res_high_po w=0.35 l=124
xrt6 rt7 rt6 VSS sky130_fd_pr__res_high_po w=0.35 l=124
xrt7 rt6 rt5 VSS sky130_fd_pr__res_high_po w=0.35 l=124
xrt8 rt5 rt4 VSS sky130_fd_pr__res_high_po w=0.35 l=124
xrt9 rt4 rt3 VSS sky130_fd_pr__res_high_po w=0.35 l=124
xrt10 rt3 rt2 VSS sky130_fd_pr__res_high_po w=0.35 l=124
xrt11 rt2 rt1 VSS sky130_fd_pr__res_high_po w=0.35 l=124
xrt12 rt1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=124

* comparator 1
xk1tail k1t vgp VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ im/8
xk1a k1a tcap k1t VDD sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2 keeps offset near 2 mv
xk1b k1o vth1 k1t VDD sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk1la k1a k1a VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1lb k1o k1a VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1i1n k1ob k1o VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.5 keeps leakage near 1 na at ff_hot under pd
xk1i1p k1ob k1o VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk1i2n set1 k1ob VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1i2p set1 k1ob VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* comparator 2
xk2tail k2t vgp VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ im/8
xk2a k2a tcap k2t VDD sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2 keeps offset near 2 mv
xk2b k2o vth2 k2t VDD sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk2la k2a k2a VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2lb k2o k2a VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2i1n k2ob k2o VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2i1p k2ob k2o VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk2i2n set2 k2ob VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2i2p set2 k2ob VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* control logic
xipdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xislpn SLEEP pdb VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xislpp SLEEP pdb VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xirdyn readyb READY VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirdyp readyb READY VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xis1n sb s VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis1p sb s VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xis2n rst sb VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis2p rst sb VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlb1n1 bd rst VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlb1n2 bd bdq VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlb1p1 lb1_m rst VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlb1p2 bd bdq lb1_m VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlb2n1 bdq set1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlb2n2 bdq bd VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlb2p1 lb2_m set1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlb2p2 bdq bd lb2_m VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlr1n1 rd rst VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlr1n2 rd rdq VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlr1p1 lr1_m rst VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlr1p2 rd rdq lr1_m VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlr2n1 rdq set2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlr2n2 rdq rd VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlr2p1 lr2_m set2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlr2p2 rdq rd lr2_m VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgenn1 en PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgenn2 en rd VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgenp1 gen_m PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgenp2 en rd gen_m VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xienn enb en VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xienp enb en VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xiraisen RAISE enb VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiraisep RAISE enb VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgchgn1 chg readyb VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgchgn2 chg PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgchgp1 gchg_m readyb VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgchgp2 chg PD gchg_m VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xichgn chgb chg VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xichgp chgb chg VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgbstn1 bst readyb VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgbstn2 bst bd VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgbstn3 bst PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgbstp1 gbst_m1 readyb VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgbstp2 gbst_m2 bd gbst_m1 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgbstp3 bst PD gbst_m2 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xibst1n bstb bst VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xibst1p bstb bst VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xibst2n BOOST bstb VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xibst2p BOOST bstb VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads
cw_vgn vgn VSS 5f
cw_vgp vgp VSS 5f
cw_tcap tcap VSS 5f
.ends hb_master
