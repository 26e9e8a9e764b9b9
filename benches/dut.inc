.include cells/henbias.spice
* whole generator with its output device and the 2 pF of VBIAS wiring
xdut vdd 0 pd ssen code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ code12 code13 vdref vbias vsn henbias
xout dout vbias vsn 0 hb_outn
cvbias vbias 0 2p
