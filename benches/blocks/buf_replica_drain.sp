replica finger against a diode of the same finger at the boost density, drain at 0.6 and 0.9 V
vsn sn 0 0.32
vdrain drain 0 0.9
idiode 0 gate 1.6n
xdiode gate gate sn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 m=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vsense drain sense 0
xreplica sense gate sn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 m=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
op
let ratio_09 = i(vsense) / 1.6e-9
print v(gate) ratio_09
alter vdrain dc=0.6
op
let ratio_06 = i(vsense) / 1.6e-9
print ratio_06
.endc
.end
