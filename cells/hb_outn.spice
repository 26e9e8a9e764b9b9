* 620 single 5 um fingers give 1.2 nA with gate and source grounded at tt, 27 C, 0.9 V drain
* (gmin 1e-15); 5 um fingers leak 0.39 pA/um, the most per micron of any shape, so the
* drain carries the least capacitance (2.2 pF) for the off current needed
.subckt hb_outn d g s b
xm d g s b sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 m=620 mult=620 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends hb_outn
