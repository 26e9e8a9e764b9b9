henbias wake: PD falls at 5 us with code 1024, run to 25 us
.param code=1024
.csparam cscode={code}
.include benches/drive.inc
.include benches/dut.inc

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pds 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
rpd pds pd 1k

.save v(vdd_src) i(vvdd) i(viout) i(viref) v(vsn) v(vbias) v(xdut.x) v(xdut.boost) v(xdut.ready)
.save v(xdut.xcore.xbuf.d) v(vdref)
.save @m.xdut.xmaster.xmref.msky130_fd_pr__nfet_01v8[id]

* the wake latch is set in the operating point taken after the transient
.nodeset v(xdut.ready)={vdd}

.control
set num_threads=1
tran 5n 25u 0 10n

let im = @m.xdut.xmaster.xmref.msky130_fd_pr__nfet_01v8[id]
let iout = i(viout)
let idd = -i(vvdd)
let ipd = -i(vvdd) + i(viref)
meas tran im_end avg im from=24u to=25u
meas tran iout_end avg iout from=24u to=25u
meas tran idd_end avg idd from=24u to=25u
meas tran ipd_avg avg ipd from=3u to=4.9u
meas tran iout_peak max iout from=5u to=25u
meas tran vsn_end avg v(vsn) from=24u to=25u
meas tran vsn_peak max v(vsn) from=5u to=25u
meas tran x_end avg v(xdut.x) from=24u to=25u

* settling: last sample outside 1% of the final current, which is the operating point of the
* woken generator, because the transient may still be creeping at its end
alter @vpd[pwl] = [ 0 0 1 0 ]
op
let iout_final = i(viout)
set iout_final = "$&iout_final"
setplot tran1
let outside = abs(iout/$iout_final - 1) gt 0.01
let last_out = vecmax(time * outside)
let wake_us = vecmax((time - 5.005e-6) * outside) * 1e6
let iout_error_pct = 100 * (iout_end / (im_end * cscode / 16384) - 1)
let idd_active_ua = idd_end * 1e6
let idd_pd_na = ipd_avg * 1e9

* boost window and the state of x at its end
let boost_on = v(xdut.boost) gt v(vdd_src)/2
let boost_end = vecmax(time * boost_on)
let ready_on = v(xdut.ready) gt v(vdd_src)/2
let t_ready = vecmin(time + 1 - ready_on) 
meas tran x_boost_end find v(xdut.x) at=$&boost_end

* the output against its final current once the boost taper is over, 0.5 us after BOOST falls
let t_taper = boost_end + 0.5e-6
meas tran iout_taper find iout at=$&t_taper
let boost_error_pct = 100 * (iout_taper / $iout_final - 1)

* d against VDREF from the release on
let d_dev = abs(v(xdut.xcore.xbuf.d) - v(vdref)) * (time gt t_ready)
let d_excursion_mv = vecmax(d_dev) * 1e3
let vsn_after = abs(v(vsn) - vsn_end) * (time gt boost_end)
let boost_us = (boost_end - t_ready) * 1e6
let ready_us = (t_ready - 5.005e-6) * 1e6
let settle_after_boost_us = (last_out - boost_end) * 1e6
let vsn_step_mv = vecmax(vsn_after) * 1e3
let x_end_boost_mv = (x_boost_end - x_end) * 1e3
let iout_peak_na = iout_peak * 1e9
let drift_pct = 100 * (iout_end / $iout_final - 1)
let im_ua = im_end * 1e6

echo "wake_us = $&wake_us"
echo "iout_error_pct = $&iout_error_pct"
echo "idd_active_ua = $&idd_active_ua"
echo "idd_pd_na = $&idd_pd_na"
echo "im_ua = $&im_ua"
echo "ready_us = $&ready_us"
echo "boost_us = $&boost_us"
echo "settle_after_boost_us = $&settle_after_boost_us"
echo "x_end_boost_mv = $&x_end_boost_mv"
echo "vsn_step_mv = $&vsn_step_mv"
echo "iout_peak_na = $&iout_peak_na"
echo "vsn_peak_v = $&vsn_peak"
echo "drift_pct = $&drift_pct"
echo "boost_error_pct = $&boost_error_pct"
echo "d_excursion_mv = $&d_excursion_mv"
.endc
.end
