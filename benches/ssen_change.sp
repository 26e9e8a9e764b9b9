henbias ssen_change: SSEN taken from 1 to 0 at 5 us and back to 1 at 25 us while awake, code 1024
.param code=1024
.include benches/drive.inc
.param t_ssen_off=5u t_ssen_on=25u
.include benches/dut.inc

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pds 0 0
rpd pds pd 1k

* the wake latch is set in normal operation
.nodeset v(xdut.ready)={vdd}

.save i(viout) v(vsn) v(vbias)
.control
set num_threads=1
tran 5n 45u 0 10n
let iout = i(viout)
meas tran iout_start avg iout from=4u to=5u
meas tran iout_off find iout at=15u
meas tran iout_on find iout at=35u
meas tran iout_max max iout from=5u to=45u
meas tran iout_min min iout from=5u to=45u
meas tran vsn_off find v(vsn) at=15u
let error_off_pct = 100 * (iout_off / iout_start - 1)
let error_on_pct = 100 * (iout_on / iout_start - 1)
let worst_error_pct = max(abs(error_off_pct), abs(error_on_pct))
let excursion_pct = 100 * max(iout_max / iout_start - 1, 1 - iout_min / iout_start)
let vsn_off_v = vsn_off
echo "error_off_pct = $&error_off_pct"
echo "error_on_pct = $&error_on_pct"
echo "worst_error_pct = $&worst_error_pct"
echo "excursion_pct = $&excursion_pct"
echo "vsn_off_v = $&vsn_off_v"
.endc
.end
