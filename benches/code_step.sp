henbias code_step: code stepped across its major carry while awake, 1024 to 1023 at 5 us
.param code=1024
.include benches/drive.inc
.param code_to=1023 t_code=5u
.csparam cscode={code}
.csparam cscode_to={code_to}
.include benches/dut.inc

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pds 0 0
rpd pds pd 1k

* the wake latch is set in normal operation
.nodeset v(xdut.ready)={vdd}

.save i(viout) v(vbias) v(xdut.x)
.control
set num_threads=1
tran 5n 30u 0 10n
let iout = i(viout)
meas tran iout_start avg iout from=4u to=5u
meas tran iout_end avg iout from=29u to=30u
meas tran iout_max max iout from=5u to=30u
meas tran iout_min min iout from=5u to=30u

* glitch as a share of the final current, and the last time outside 0.5% of it
let peak_pct = 100 * max(iout_max / iout_end - 1, 1 - iout_min / iout_end)
let outside = abs(iout / iout_end - 1) gt 0.005
let settle_us = vecmax((time - 5e-6) * outside) * 1e6
let step_ratio = (iout_end / iout_start) * cscode / cscode_to
echo "peak_pct = $&peak_pct"
echo "settle_us = $&settle_us"
echo "step_ratio = $&step_ratio"
.endc
.end
