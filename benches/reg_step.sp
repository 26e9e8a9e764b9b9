henbias reg_step: VSN after a 0 to 1 uA load step at 2 us, code 1024
.param code=1024
.include benches/drive.inc
.include benches/dut.inc

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pds 0 0
rpd pds pd 1k
iload 0 vsn pwl(0 0 2u 0 2.01u 1u)

* the wake latch is set in normal operation
.nodeset v(xdut.ready)={vdd}

.save v(vsn) v(xdut.ready)
.control
set num_threads=1
tran 2n 10u 0 5n
meas tran vsn_end avg v(vsn) from=9.5u to=10u
meas tran vsn_start avg v(vsn) from=1u to=2u
meas tran vsn_min min v(vsn) from=2u to=10u
meas tran vsn_max max v(vsn) from=2u to=10u
let outside = (abs(v(vsn) - vsn_end) gt 1e-3) * (time gt 2.005e-6)
let settle_us = vecmax((time - 2.005e-6) * outside) * 1e6
let dip_mv = (vsn_start - vsn_min) * 1e3
let rise_mv = (vsn_max - vsn_start) * 1e3
echo "settle_us = $&settle_us"
echo "dip_mv = $&dip_mv"
echo "rise_mv = $&rise_mv"
.endc
.end
