* typed out by cells/hb_splitter.py
.subckt hb_splitter VDD VSS PD BOOST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10 CODE11 CODE12 CODE13 IM_SPL IB IB2

* ladder, common gate vg, im pulled out at IM_SPL
* every unit is its own instance so that each draws its own mismatch
xleg13a m13 vg IM_SPL VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, w/l 1/4 keeps the msb legs in strong inversion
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
xswo13 out CODE13 d13 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for overdrive with out near vdd - 0.8 v
xswd13 dump cb13 d13 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo12 out CODE12 d12 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd12 dump cb12 d12 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo11 out CODE11 d11 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd11 dump cb11 d11 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo10 out CODE10 d10 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd10 dump cb10 d10 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo9 out CODE9 d9 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd9 dump cb9 d9 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo8 out CODE8 d8 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd8 dump cb8 d8 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo7 out CODE7 d7 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd7 dump cb7 d7 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo6 out CODE6 d6 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd6 dump cb6 d6 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo5 out CODE5 d5 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd5 dump cb5 d5 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo4 out CODE4 d4 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd4 dump cb4 d4 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo3 out CODE3 d3 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd3 dump cb3 d3 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo2 out CODE2 d2 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd2 dump cb2 d2 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo1 out CODE1 d1 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd1 dump cb1 d1 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswo0 out CODE0 d0 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd0 dump cb0 d0 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswt dump VDD dt VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, matches the leg drains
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

* out mirror
xpout out og VDD VDD sky130_fd_pr__pfet_01v8_lvt l=8 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 um2 for 3% at code 64
xpib IB og VDD VDD sky130_fd_pr__pfet_01v8_lvt l=8 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpib2 IB2 og VDD VDD sky130_fd_pr__pfet_01v8_lvt l=8 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the diode connection opens under pd, so that out can rest at vss
xogn og pdb out VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xogp og PD out VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ not lvt, which leaks 17 na under pd at ff_hot
xogoff og pdb VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dump load, off during boost so that the join carries all of dump into out
xpdump dump dg VDD VDD sky130_fd_pr__pfet_01v8_lvt l=8 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xpout, so dump sits where out does
xdgn dg diode dump VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdgp dg diodeb dump VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdgoff dg diode VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdion1 diode PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdion2 diode BOOST VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiop1 diom PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdiop2 diode BOOST diom VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xidion diodeb diode VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xidiop diodeb diode VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* join, tapered
* jn falls through a starved pull-down, so the join opens over a few hundred ns after boost
xjoin out jn dump VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries up to im
xjnp jn boostb VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xjnn jn boostb VSS VSS sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved, sets the taper
xcjn jn VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pf
xibstn boostb BOOST VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xibstp boostb BOOST VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xipdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gate bias
* out and dump copies always sum to im/16, which sets vg on two stacked diodes
xvgo vg og VDD VDD sky130_fd_pr__pfet_01v8_lvt l=16 w=0.5 nf=1 m=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 1/16 of xpout
xvgd vg dg VDD VDD sky130_fd_pr__pfet_01v8_lvt l=16 w=0.5 nf=1 m=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xvg1 vg vg vgm VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvg2 vgm vgm vgs VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvgcut vgs pdb VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the stack under pd, long against leakage at ff_hot

* power-down levels
* under pd the ladder is turned fully on with every node at vss, because ladder nodes that hang
* between off devices leave ss_cold without an operating point. vg then starts high at wake.
xvgon vg pdb VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ximoff IM_SPL PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutoff out PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpoff dump PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cw_out out VSS 10f
cw_dump dump VSS 10f
cw_vg vg VSS 10f
cw_im_spl IM_SPL VSS 10f
.ends hb_splitter
