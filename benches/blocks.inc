* the generator wired block by block, with the VSN sense and VBIAS feedback joins left open
* for the bench to close: vsn to vsns, and vbias to vbfb
.include cells/henbias.spice
xmaster vdd 0 pd ready im_spl im_p im_n boost raise sleep hb_master
xsplit vdd 0 sleep boost code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
+ code11 code12 code13 im_spl x ib2 hb_splitter
xcore vdd 0 sleep ssen raise boost ready im_p im_n vdref x ib2 code10 code11 code12 code13
+ vsn vsns vbfb vbias hb_core
xout dout vbias vsn 0 hb_outn
cvbias vbias 0 2p
