.subckt hb_ref VDD VSS PD VBP VNREF

* half copy of im
* one unit of twice the bias length instead of two units in series, so that no node is
* left floating between off devices under pd
xsupply gate VBP VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ im/2

* split gate
xupper gate gate VNREF VSS sky130_fd_pr__nfet_01v8 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide and short, saturated
xlower VNREF gate VSS VSS sky130_fd_pr__nfet_01v8 l=11 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ length sets vnref near 0.32 v at tt, 27 c

* power down
xclamp_gate gate PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_ref VNREF PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends hb_ref
