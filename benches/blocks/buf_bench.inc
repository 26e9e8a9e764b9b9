.include cells/hb_outn.spice
.include cells/hb_buf.spice

.param code=1024 boost=0 ssen=1 im=1u
.param vsn_level={vdd < 1.7 ? 0.30 : (vdd > 1.9 ? 0.37 : 0.32)}
.param b11={floor(code/2048)-2*floor(code/4096)} b12={floor(code/4096)-2*floor(code/8192)}
.param b13={floor(code/8192)-2*floor(code/16384)}
.param b10={floor(code/1024)-2*floor(code/2048)}

* supply, vsn and drains
vvdd vdd 0 {vdd}
vvsn vsn_source 0 {ssen*vsn_level}
rvsn vsn_source vsn 10
vdrain drain 0 0.9
viref drain vdref_source 0
rdref vdref_source vdref 1k
viout drain dout 0
xout dout vbias vsn 0 hb_outn
cvbias vbias 0 2p

* im diodes for vbp and vbn
ibp vbp 0 {im}
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibn vdd vbn {im}
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ib and ib2 from a mirror like the splitter's, fed at node mirror by the deck
xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt l=8 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy ib mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt l=8 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy2 ib2 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt l=8 w=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* code bits through 1 kohm
vc10 c10s 0 {b10*vdd}
rc10 c10s code10 1k
vc11 c11s 0 {b11*vdd}
rc11 c11s code11 1k
vc12 c12s 0 {b12*vdd}
rc12 c12s code12 1k
vc13 c13s 0 {b13*vdd}
rc13 c13s code13 1k
