henbias reg_release: a 10 uA VSN load removed at 2 us must leave the wake latch set, code 16
.param code=16
.include benches/drive.inc
.include benches/dut.inc

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pds 0 0
rpd pds pd 1k
iload 0 vsn pwl(0 10u 2u 10u 2.01u 1n)

* the wake latch is set in normal operation
.nodeset v(xdut.ready)={vdd}

.save v(vsn) v(vbias) v(xdut.ready) v(vdd_src)
.control
set num_threads=1
tran 2n 10u 0 5n
meas tran vsn_start avg v(vsn) from=1u to=2u
meas tran vsn_max max v(vsn) from=2u to=10u
meas tran vsn_min min v(vsn) from=2u to=10u
meas tran ready_min min v(xdut.ready) from=0 to=10u
meas tran vbias_start avg v(vbias) from=1u to=2u
meas tran vbias_min min v(vbias) from=2u to=10u
meas tran vdd_level avg v(vdd_src) from=0 to=10u
let ready_min_frac = ready_min / vdd_level
let vsn_dip_mv = (vsn_start - vsn_min) * 1e3
let vsn_rise_mv = (vsn_max - vsn_start) * 1e3
let vbias_drop_mv = (vbias_start - vbias_min) * 1e3
echo "ready_min_frac = $&ready_min_frac"
echo "vsn_dip_mv = $&vsn_dip_mv"
echo "vsn_rise_mv = $&vsn_rise_mv"
echo "vbias_drop_mv = $&vbias_drop_mv"
.endc
.end
