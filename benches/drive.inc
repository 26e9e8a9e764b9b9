* code bits from the parameter code, CMOS levels that follow the supply node vdd_src
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)} b7={floor(code/128)-2*floor(code/256)}
.param b8={floor(code/256)-2*floor(code/512)} b9={floor(code/512)-2*floor(code/1024)}
.param b10={floor(code/1024)-2*floor(code/2048)} b11={floor(code/2048)-2*floor(code/4096)}
.param b12={floor(code/4096)-2*floor(code/8192)} b13={floor(code/8192)-2*floor(code/16384)}
ec0 c0s 0 vdd_src 0 {b0}
ec1 c1s 0 vdd_src 0 {b1}
ec2 c2s 0 vdd_src 0 {b2}
ec3 c3s 0 vdd_src 0 {b3}
ec4 c4s 0 vdd_src 0 {b4}
ec5 c5s 0 vdd_src 0 {b5}
ec6 c6s 0 vdd_src 0 {b6}
ec7 c7s 0 vdd_src 0 {b7}
ec8 c8s 0 vdd_src 0 {b8}
ec9 c9s 0 vdd_src 0 {b9}
ec10 c10s 0 vdd_src 0 {b10}
ec11 c11s 0 vdd_src 0 {b11}
ec12 c12s 0 vdd_src 0 {b12}
ec13 c13s 0 vdd_src 0 {b13}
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

* shifted source, on unless the bench sets ssen
.param ssen=1
essen ssens 0 vdd_src 0 {ssen}
rssen ssens ssen 1k

* output drain at 0.9 V; viout reads the output current, viref the VDREF current
vdrain drain 0 0.9
viout drain dout 0
viref drain drefs 0
rdref drefs vdref 1k
