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
* each line has its own n-well under its switches, so an on switch has no body effect
xswo13 d13 cb13 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at vss, 0.34 v overdrive at ss_cold with the lines at 0.84 v
xswd13 d13 CODE13 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo12 d12 cb12 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd12 d12 CODE12 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo11 d11 cb11 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd11 d11 CODE11 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo10 d10 cb10 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd10 d10 CODE10 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo9 d9 cb9 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd9 d9 CODE9 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo8 d8 cb8 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd8 d8 CODE8 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo7 d7 cb7 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd7 d7 CODE7 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo6 d6 cb6 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd6 d6 CODE6 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo5 d5 cb5 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd5 d5 CODE5 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo4 d4 cb4 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd4 d4 CODE4 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo3 d3 cb3 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd3 d3 CODE3 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo2 d2 cb2 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd2 d2 CODE2 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo1 d1 cb1 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd1 d1 CODE1 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo0 d0 cb0 out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd0 d0 CODE0 dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswt dt VSS dump dump sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, matches the leg drains
xicb13n cb13 CODE13 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.5 keeps leakage near 1 na at ff_hot under pd
xicb13p cb13 CODE13 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xicb12n cb12 CODE12 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xicb12p cb12 CODE12 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xicb11n cb11 CODE11 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xicb11p cb11 CODE11 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xicb10n cb10 CODE10 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xicb10p cb10 CODE10 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xicb9n cb9 CODE9 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xicb9p cb9 CODE9 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xicb8n cb8 CODE8 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xicb8p cb8 CODE8 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xicb7n cb7 CODE7 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xicb7p cb7 CODE7 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xicb6n cb6 CODE6 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xicb6p cb6 CODE6 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xicb5n cb5 CODE5 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xicb5p cb5 CODE5 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xicb4n cb4 CODE4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xicb4p cb4 CODE4 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xicb3n cb3 CODE3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xicb3p cb3 CODE3 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xicb2n cb2 CODE2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xicb2p cb2 CODE2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xicb1n cb1 CODE1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xicb1p cb1 CODE1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xicb0n cb0 CODE0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xicb0p cb0 CODE0 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* line cascodes
* both in deep n-well with the body on the source. out sits one cascode vgs below vgc, so it
* falls as the out current rises, as the mirror gate og does, and the servo puts dump on out.
* their gates go to vss under pd, which is the power-down cut of both lines.
xcaso og vco out out sky130_fd_pr__nfet_01v8_lvt l=0.5 w=20 nf=1 m=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion up to im
xcasd dc vcd dump dump sky130_fd_pr__nfet_01v8_lvt l=0.5 w=40 nf=1 m=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcasds dcs vcd dump dump sky130_fd_pr__nfet_01v8_lvt l=0.5 w=2.5 nf=1 m=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ senses 1/17 of the dump current
xdcsw dc BOOST VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the dump path during boost
xdcsws dcs BOOST dg VDD sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed dump nb VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ im/16 keeps the servo alive at the top codes
xvcopass vco PD vgc VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcooff vco PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* out mirror
* w/l of 1 keeps the diode saturated at code 16 at ff_hot (vsg 87 mv) and leaves og above the
* lines at code 16383 at ss_cold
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
xsvon tailsw park tailsw2 VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsvonb tailsw2 boostb VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcvcd vcd VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf
* vcd is parked on the lift resistor, near its level after boost at code 1024, through boost and
* for about 1 us after pd falls, and is then handed to the servo. a servo slewing up from vss would
* leave dump unheld, and the ladder would pass microamperes from out to dump.
xvcdpark vcd park vcdp VDD sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, to pass vg with its body on vdd
xvcdparkb vcd boostb vcdp VDD sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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

* join, tapered
* jp rises through a starved pull-up, so the join opens over a few hundred ns after boost
xjoin dump jp out out sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries up to im
xjpn jp BOOST VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjpp jp BOOST VDD VDD sky130_fd_pr__pfet_01v8 l=15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved, sets the taper
xcjp jp VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pf
xibstn boostb BOOST VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xibstp boostb BOOST VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xipdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gate bias
* a replica of the ladder seen from IM_SPL (four half units) over an eighth of the master unit,
* fed with (out + dump)/8, so IM_SPL sits at the master diode level. vgc, 0.1 to 0.2 v above vg,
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
