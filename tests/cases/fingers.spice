* three parallel fingers and one on another gate
.subckt pair D G G2 S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=1 ps=3 w=5 l=0.15
C0 D S 1.5e-15
X1 D G S B sky130_fd_pr__nfet_01v8 ad=0.6 pd=4 as=2 ps=3 w=5 l=0.15
X2 D G2 S B sky130_fd_pr__nfet_01v8 ad=0.7 pd=5 as=0.7 ps=5 w=5 l=0.15
X3 D G S B sky130_fd_pr__nfet_01v8 ad=0.9 pd=6 as=6 ps=9 w=5 l=0.15
X4 D B sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 G S sky130_fd_pr__res_high_po_0p35 l=10
.ends pair
