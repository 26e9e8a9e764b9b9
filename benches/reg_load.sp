henbias reg_load: VSN at steady loads of 1 nA and 10 uA, code 1024
.param code=1024
.include benches/drive.inc
.include benches/dut.inc

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pds 0 0
rpd pds pd 1k
iload 0 vsn 1n

* the wake latch is set in normal operation
.nodeset v(xdut.ready)={vdd}

.control
set num_threads=1
dc iload 1e-9 10e-6 9.999e-6
let dvsn_mv = (v(vsn)[1] - v(vsn)[0]) * 1e3
let vsn_v = v(vsn)[0]
let ready_v = v(xdut.ready)[0]
echo "dvsn_mv = $&dvsn_mv"
echo "vsn_v = $&vsn_v"
echo "ready_v = $&ready_v"
.endc
.end
