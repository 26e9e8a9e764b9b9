* code bits from the parameter code, stepping to code_to at t_code; CMOS levels that follow
* the supply node vdd_src
.param code_to={code} t_code=1
vcode_step code_step 0 pwl(0 0 {t_code} 0 {t_code+10n} 1)
.param b0={floor(code/1)-2*floor(code/2)} n0={floor(code_to/1)-2*floor(code_to/2)}
.param b1={floor(code/2)-2*floor(code/4)} n1={floor(code_to/2)-2*floor(code_to/4)}
.param b2={floor(code/4)-2*floor(code/8)} n2={floor(code_to/4)-2*floor(code_to/8)}
.param b3={floor(code/8)-2*floor(code/16)} n3={floor(code_to/8)-2*floor(code_to/16)}
.param b4={floor(code/16)-2*floor(code/32)} n4={floor(code_to/16)-2*floor(code_to/32)}
.param b5={floor(code/32)-2*floor(code/64)} n5={floor(code_to/32)-2*floor(code_to/64)}
.param b6={floor(code/64)-2*floor(code/128)} n6={floor(code_to/64)-2*floor(code_to/128)}
.param b7={floor(code/128)-2*floor(code/256)} n7={floor(code_to/128)-2*floor(code_to/256)}
.param b8={floor(code/256)-2*floor(code/512)} n8={floor(code_to/256)-2*floor(code_to/512)}
.param b9={floor(code/512)-2*floor(code/1024)} n9={floor(code_to/512)-2*floor(code_to/1024)}
.param b10={floor(code/1024)-2*floor(code/2048)} n10={floor(code_to/1024)-2*floor(code_to/2048)}
.param b11={floor(code/2048)-2*floor(code/4096)} n11={floor(code_to/2048)-2*floor(code_to/4096)}
.param b12={floor(code/4096)-2*floor(code/8192)} n12={floor(code_to/4096)-2*floor(code_to/8192)}
.param b13={floor(code/8192)-2*floor(code/16384)} n13={floor(code_to/8192)-2*floor(code_to/16384)}
bc0 c0s 0 v=v(vdd_src)*({b0}+({n0}-{b0})*v(code_step))
bc1 c1s 0 v=v(vdd_src)*({b1}+({n1}-{b1})*v(code_step))
bc2 c2s 0 v=v(vdd_src)*({b2}+({n2}-{b2})*v(code_step))
bc3 c3s 0 v=v(vdd_src)*({b3}+({n3}-{b3})*v(code_step))
bc4 c4s 0 v=v(vdd_src)*({b4}+({n4}-{b4})*v(code_step))
bc5 c5s 0 v=v(vdd_src)*({b5}+({n5}-{b5})*v(code_step))
bc6 c6s 0 v=v(vdd_src)*({b6}+({n6}-{b6})*v(code_step))
bc7 c7s 0 v=v(vdd_src)*({b7}+({n7}-{b7})*v(code_step))
bc8 c8s 0 v=v(vdd_src)*({b8}+({n8}-{b8})*v(code_step))
bc9 c9s 0 v=v(vdd_src)*({b9}+({n9}-{b9})*v(code_step))
bc10 c10s 0 v=v(vdd_src)*({b10}+({n10}-{b10})*v(code_step))
bc11 c11s 0 v=v(vdd_src)*({b11}+({n11}-{b11})*v(code_step))
bc12 c12s 0 v=v(vdd_src)*({b12}+({n12}-{b12})*v(code_step))
bc13 c13s 0 v=v(vdd_src)*({b13}+({n13}-{b13})*v(code_step))
rc0 c0s code0 1k
rc1 c1s code1 1k
rc2 c2s code2 1k
rc3 c3s code3 1k
rc4 c4s code4 1k
rc5 c5s code5 1k
rc6 c6s code6 1k
rc7 c7s code7 1k
rc8 c8s code8 1k
rc9 c9s code9 1k
rc10 c10s code10 1k
rc11 c11s code11 1k
rc12 c12s code12 1k
rc13 c13s code13 1k

* shifted source, on unless the bench sets ssen; it toggles at t_ssen_off and back at t_ssen_on
.param ssen=1 t_ssen_off=1 t_ssen_on=2
vssen_shape ssen_shape 0 pwl(0 {ssen} {t_ssen_off} {ssen} {t_ssen_off+10n} {1-ssen} {t_ssen_on} {1-ssen}
+ {t_ssen_on+10n} {ssen})
bssen ssens 0 v=v(vdd_src)*v(ssen_shape)
rssen ssens ssen 1k

* output drain at 0.9 V; viout reads the output current, viref the VDREF current
vdrain drain 0 0.9
viout drain dout 0
viref drain drefs 0
rdref drefs vdref 1k
