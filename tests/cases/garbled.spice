* a finger that lost its body terminal
.subckt pair D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=1 ps=3 w=5 l=0.15
X1 D G S sky130_fd_pr__nfet_01v8 ad=0.6 pd=4 as=2 ps=3 w=5 l=0.15
.ends pair
