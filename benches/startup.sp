henbias startup: 10 us supply ramp with PD held low and code 1024, run to 40 us
.param code=1024
.csparam cscode={code}
.include benches/drive.inc
.include benches/dut.inc

vvdd vdd_src 0 pwl(0 0 10u {vdd})
rvdd vdd_src vdd 1
vpd pds 0 0
rpd pds pd 1k

.save v(vdd_src) i(vvdd) i(viout) v(vsn) v(vbias) v(xdut.ready) v(xdut.boost)
.save @m.xdut.xmaster.xmref.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
tran 5n 40u 0 10n

let im = @m.xdut.xmaster.xmref.msky130_fd_pr__nfet_01v8[id]
let iout = i(viout)
meas tran im_end avg im from=39u to=40u
meas tran iout_end avg iout from=39u to=40u
meas tran vsn_peak max v(vsn) from=0 to=40u
meas tran iout_peak max iout from=0 to=40u

* settling from the start of the ramp: last sample outside 1% of the final current
let outside = abs(iout/iout_end - 1) gt 0.01
let settle_us = vecmax(time * outside) * 1e6
let iout_error_pct = 100 * (iout_end / (im_end * cscode / 16384) - 1)
let im_ua = im_end * 1e6
let iout_peak_na = iout_peak * 1e9

echo "iout_error_pct = $&iout_error_pct"
echo "settle_us = $&settle_us"
echo "im_ua = $&im_ua"
echo "iout_peak_na = $&iout_peak_na"
echo "vsn_peak_v = $&vsn_peak"
.endc
.end
