* reference and regulator with the core's bias lines, the output device and its replica on
* VSN with gates at 0.4 V, and a load current iload into VSN
.include cells/hb_ref.spice
.include cells/hb_reg.spice
.include cells/hb_outn.spice

* each block on its own supply source, so that its current can be read
vvdd vdd 0 {vdd}
vvdd_ref vdd_ref 0 {vdd}
vvdd_reg vdd_reg 0 {vdd}

* bias lines as drawn in the core, fed by copies of Im that stop under pd
bim_p vbp 0 i={1u * (1 - min(max(v(pd) / vdd, 0), 1))}
bim_n 0 vbn i={1u * (1 - min(max(v(pd) / vdd, 0), 1))}
xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdn pdb pd 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffn vbn pd 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xref vdd_ref 0 pd vbp vnref hb_ref
xreg vdd_reg 0 pd ssen raise vbp vbn vnref vsn vsns ready hb_reg

* output device and replica
vgate gate 0 0.4
vdrain drain 0 0.9
xout drain gate vsn 0 hb_outn
xreplica drain gate vsn 0 hb_outn
