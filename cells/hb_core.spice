.include hb_ref.spice
.include hb_reg.spice
.include hb_buf.spice

.subckt hb_core VDD VSS PD SSEN RAISE BOOST READY IM_P IM_N VDREF IB IB2 CODE10 CODE11 CODE12 CODE13
+ VSN VSNS VBFB VBIAS

* bias lines, one Im each; IM_P is vbp and IM_N is vbn
xdp IM_P IM_P VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn IM_N IM_N VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down pulls
xpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.5 against leakage under pd
xpdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffp IM_P pdb VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffn IM_N PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xref VDD VSS PD IM_P vnref hb_ref
xreg VDD VSS PD SSEN RAISE IM_P IM_N vnref VSN VSNS READY hb_reg
xbuf VDD VSS PD READY BOOST RAISE IM_P IM_N VDREF IB IB2 CODE10 CODE11 CODE12 CODE13 VSN VBFB VBIAS hb_buf
.ends hb_core
