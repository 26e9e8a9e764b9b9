.subckt henbias VDD VSS PD SSEN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ CODE10 CODE11 CODE12 CODE13 VDREF VBIAS VSN
xmaster VDD VSS PD ready im_spl im_p im_n boost raise sleep hb_master
xsplit VDD VSS sleep boost CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10
+ CODE11 CODE12 CODE13 im_spl x ib2 hb_splitter
xcore VDD VSS sleep SSEN raise boost ready im_p im_n VDREF x ib2 CODE10 CODE11 CODE12 CODE13
+ VSN VSN VBIAS VBIAS hb_core
.ends henbias
