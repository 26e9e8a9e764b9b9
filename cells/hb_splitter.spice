* typed out by cells/hb_splitter.py
.subckt hb_splitter VDD VSS PD BOOST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10 CODE11 CODE12 CODE13 IM_SPL IB IB2

* ladder, common gate vg, im pulled out at IM_SPL
* every unit is its own instance so that each draws its own mismatch
xleg13a m13 vg IM_SPL VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg13b d13 vg m13 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xser13 n12 vg IM_SPL VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg12a m12 vg n12 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg12b d12 vg m12 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xser12 n11 vg n12 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg11a m11 vg n11 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg11b d11 vg m11 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xser11 n10 vg n11 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg10a m10 vg n10 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg10b d10 vg m10 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xser10 n9 vg n10 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg9a m9 vg n9 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg9b d9 vg m9 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xser9 n8 vg n9 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg8a m8 vg n8 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg8b d8 vg m8 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xser8 n7 vg n8 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg7a m7 vg n7 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg7b d7 vg m7 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xser7 n6 vg n7 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg6a m6 vg n6 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg6b d6 vg m6 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xser6 n5 vg n6 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg5a m5 vg n5 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg5b d5 vg m5 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xser5 n4 vg n5 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg4a m4 vg n4 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg4b d4 vg m4 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xser4 n3 vg n4 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg3a m3 vg n3 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg3b d3 vg m3 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xser3 n2 vg n3 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg2a m2 vg n2 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg2b d2 vg m2 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xser2 n1 vg n2 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg1a m1 vg n1 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg1b d1 vg m1 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xser1 n0 vg n1 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg0a m0 vg n0 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg0b d0 vg m0 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xterma mt vg n0 VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtermb dt vg mt VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* code switches
* each line has its own n-well under its switches, so an on switch has no body effect. during
* boost every leg is steered to out, so ib is about im and dump keeps its own level.
xswo13 d13 go13 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at vss, 0.34 v overdrive at ss_cold with the lines at 0.84 v
xswd13 d13 gd13 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo12 d12 go12 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd12 d12 gd12 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo11 d11 go11 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd11 d11 gd11 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo10 d10 go10 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd10 d10 gd10 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo9 d9 go9 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd9 d9 gd9 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo8 d8 go8 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd8 d8 gd8 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo7 d7 go7 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd7 d7 gd7 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo6 d6 go6 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd6 d6 gd6 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo5 d5 go5 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd5 d5 gd5 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo4 d4 go4 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd4 d4 gd4 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo3 d3 go3 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd3 d3 gd3 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo2 d2 go2 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd2 d2 gd2 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo1 d1 go1 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd1 d1 gd1 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo0 d0 go0 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd0 d0 gd0 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswt dt VSS dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, matches the leg drains

* switch drivers, go = nor(code, boost) and gd its complement
xngo13a go13 CODE13 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngo13b go13 BOOST VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgo13a gom13 CODE13 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpgo13b go13 BOOST gom13 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xigd13n gd13 go13 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.5 keeps leakage near 1 na at ff_hot under pd
xigd13p gd13 go13 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngo12a go12 CODE12 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngo12b go12 BOOST VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgo12a gom12 CODE12 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpgo12b go12 BOOST gom12 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xigd12n gd12 go12 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigd12p gd12 go12 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngo11a go11 CODE11 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngo11b go11 BOOST VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgo11a gom11 CODE11 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpgo11b go11 BOOST gom11 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xigd11n gd11 go11 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigd11p gd11 go11 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngo10a go10 CODE10 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngo10b go10 BOOST VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgo10a gom10 CODE10 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpgo10b go10 BOOST gom10 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xigd10n gd10 go10 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigd10p gd10 go10 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngo9a go9 CODE9 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngo9b go9 BOOST VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgo9a gom9 CODE9 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpgo9b go9 BOOST gom9 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xigd9n gd9 go9 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigd9p gd9 go9 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngo8a go8 CODE8 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngo8b go8 BOOST VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgo8a gom8 CODE8 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpgo8b go8 BOOST gom8 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xigd8n gd8 go8 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigd8p gd8 go8 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngo7a go7 CODE7 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngo7b go7 BOOST VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgo7a gom7 CODE7 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpgo7b go7 BOOST gom7 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xigd7n gd7 go7 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigd7p gd7 go7 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngo6a go6 CODE6 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngo6b go6 BOOST VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgo6a gom6 CODE6 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpgo6b go6 BOOST gom6 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xigd6n gd6 go6 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigd6p gd6 go6 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngo5a go5 CODE5 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngo5b go5 BOOST VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgo5a gom5 CODE5 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpgo5b go5 BOOST gom5 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xigd5n gd5 go5 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigd5p gd5 go5 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngo4a go4 CODE4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngo4b go4 BOOST VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgo4a gom4 CODE4 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpgo4b go4 BOOST gom4 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xigd4n gd4 go4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigd4p gd4 go4 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngo3a go3 CODE3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngo3b go3 BOOST VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgo3a gom3 CODE3 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpgo3b go3 BOOST gom3 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xigd3n gd3 go3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigd3p gd3 go3 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngo2a go2 CODE2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngo2b go2 BOOST VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgo2a gom2 CODE2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpgo2b go2 BOOST gom2 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xigd2n gd2 go2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigd2p gd2 go2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngo1a go1 CODE1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngo1b go1 BOOST VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgo1a gom1 CODE1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpgo1b go1 BOOST gom1 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xigd1n gd1 go1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigd1p gd1 go1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngo0a go0 CODE0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngo0b go0 BOOST VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgo0a gom0 CODE0 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpgo0b go0 BOOST gom0 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xigd0n gd0 go0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigd0p gd0 go0 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* line cascodes
* both in deep n-well with the body on the source. out sits one cascode vgs below vgc, so it
* falls as the out current rises, as the mirror gate og does, and the servo puts dump on out.
* their gates go to vss under pd, which is the power-down cut of both lines.
xcaso og vco out out sky130_fd_pr__nfet_01v8_lvt l=0.5 w=20 nf=1 m=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion up to im
xcasd VDD vcd dump dump sky130_fd_pr__nfet_01v8_lvt l=0.5 w=40 nf=1 m=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcasds dg vcd dump dump sky130_fd_pr__nfet_01v8_lvt l=0.5 w=2.5 nf=1 m=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ senses 1/17 of the dump current
xbleed dump nb VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ im/16 keeps the servo alive at the top codes
xvcopass vco PD vgc VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcooff vco PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* out mirror
* w/l of 1 is a compromise. at code 16 at ff_hot the diode has only 87 mv of vsg and reads
* 6.5 % high, and a wider unit leaves it out of saturation; at code 16383 at ss_cold og sits
* just above the out line, and a narrower unit pushes it below.
xpout og og VDD VDD sky130_fd_pr__pfet_01v8_lvt l=8 w=8 nf=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpib IB og VDD VDD sky130_fd_pr__pfet_01v8_lvt l=8 w=8 nf=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpib2 IB2 og VDD VDD sky130_fd_pr__pfet_01v8_lvt l=8 w=8 nf=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xogoff og pdb VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dump sense load
xpdump dg dg VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, so dg settles fast at 1/17 of the dump current
xdgoff dg pdb VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dump servo
* the input pair is long, because a short pair reads the drain difference of its loads as about
* 10 mv of offset
xsva da out tail VSS sky130_fd_pr__nfet_01v8_lvt l=4 w=8 nf=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsvb vcd dump tail VSS sky130_fd_pr__nfet_01v8_lvt l=4 w=8 nf=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsla da da VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslb vcd da VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsvtail tail nb tailsw VSS sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ im/16
xsvon tailsw park VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcvcd vcd VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf
* for about 1 us after pd falls vcd is parked on the lift resistor, near its working level, and
* is then handed to the servo. a servo slewing up from vss would leave dump unheld, and the
* ladder would pass microamperes from out to dump.
xvcdpark vcd park vcdp VDD sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, to pass the lift level with its body on vdd
xvcdparkpd vcdp PD vr3 VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long against leakage under pd
xvcdoff vcd PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkn park PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkp1 parkm PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkp2 park VSS parkm VDD sky130_fd_pr__pfet_01v8 l=15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved, sets the hand-over
xcpark park VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pf
xtailoff tail PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* servo and bleed bias
xnbo nb og VDD VDD sky130_fd_pr__pfet_01v8_lvt l=8 w=0.5 nf=1 m=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ w/l of 1/16 of xpout
xnbd nb dg VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=2.125 nf=1 m=1 mult=1 ad=0.6162 as=0.6162 pd=4.83 ps=4.83
xnbdio nb nb VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnboff nb PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
* the ladder, the lines and the replica can all rest at zero current, so vg is lifted until nb
* carries current
xstsense alive_b nb VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstload alive_b vg VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoff alive_b pdb VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xistn alive alive_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xistp alive alive_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstkick vg alive VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xipdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gate bias
* a replica of the ladder seen from IM_SPL (four half units) over an eighth of the master unit,
* fed with (out + dump)/8, so IM_SPL sits at the master diode level. vgc, 0.06 to 0.2 v above vg,
* sets the out line, because the ladder splits best with its leg drains about 0.2 v below vg.
xvgo vgc og VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=0.5 nf=1 m=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ w/l of 1/8 of xpout
xvgd vgc dg VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=4.25 nf=1 m=1 mult=1 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
xrlift0 vgc vr1 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrlift1 vr1 vr2 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrlift2 vr2 vr3 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrlift3 vr3 vr4 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrlift4 vr4 vg VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrep0 vg vg r1 VSS sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep1 r1 vg r2 VSS sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep2 r2 vg r3 VSS sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep3 r3 vg r4 VSS sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepm r4 r4 rs VSS sky130_fd_pr__nfet_01v8 l=2 w=2.13 nf=1 m=1 mult=1 ad=0.6177 as=0.6177 pd=4.84 ps=4.84 $ master unit l=2 w=16 at an eighth of its current, plus the bleed
xvgcut rs pdb VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the replica under pd

* power-down levels
* under pd the ladder is turned fully on with every node at vss, because ladder nodes that hang
* between off devices leave ss_cold without an operating point. vg then starts high at wake.
xvgon vg pdb VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvgcon vgc pdb VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ximoff IM_SPL PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutoff out PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpoff dump PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cw_out out VSS 10f
cw_dump dump VSS 10f
cw_vg vg VSS 10f
cw_im_spl IM_SPL VSS 10f
.ends hb_splitter
