* the core's bias diodes on the master's copies, ib and ib2 into ib_v, and a ready that rises
* about 1 us after sleep falls and drops with it
xdiode_p im_p im_p vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_n im_n im_n 0 0 sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vib ib 0 {ib_v}
vib2 ib2 0 {ib_v}
bawake awake_src 0 v = v(vdd) - v(sleep)
rdelay awake_src awake_rc 1meg
cdelay awake_rc 0 1p
bready ready_src 0 v = v(vdd) * 0.5 * (1 + tanh(40 * (v(awake_rc) - 0.63 * v(vdd)))) * 0.5 * (1 + tanh(40 * (0.5 * v(vdd) - v(sleep))))
rready ready_src ready 1k
