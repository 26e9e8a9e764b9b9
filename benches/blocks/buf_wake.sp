hb_buf block: release, boost and the approach to the code-1024 current after boost
.include benches/blocks/buf_bench.inc
.param awake=0 ibc={code*im/16384}

iib mirror 0 pwl(0 {ibc} 1u {ibc} 1.05u {im} 2.5u {im} 2.8u {ibc})
vpd pds 0 0
rpd pds pd 1k
vready readys 0 pwl(0 {awake*vdd} 1u {awake*vdd} 1.01u {vdd})
rready readys ready 1k
vboost boosts 0 pwl(0 0 1u 0 1.01u {vdd*(1-awake)} 2.5u {vdd*(1-awake)} 2.51u 0)
rboost boosts boost 1k

xbuf vdd 0 pd ready boost vbp vbn vdref ib ib2 code10 code11 code12 code13 vsn vbias vbias hb_buf

.control
set num_threads=1
alterparam awake=1
reset
op
let ifinal = i(viout)
let vbias_final = v(vbias)
let x_final = v(ib)
echo "final iout $&ifinal vbias $&vbias_final x $&x_final"
set op_plot = $curplot
alterparam awake=0
reset
tran 5n 14u 0 20n
let err = 100 * (i(viout) / {$op_plot}.ifinal - 1)
let dd = 1e3 * (v(xbuf.d) - v(vdref))
meas tran err_boost_end find err at=2.5u
meas tran err_after_taper find err at=2.8u
meas tran err_after find err at=14u
meas tran ready_late_t when v(xbuf.ready_late)=0.9 rise=1
meas tran t_last when err=1 cross=last
meas tran t_last_low when err=-1 cross=last
meas tran dd_max max dd from=1u to=14u
meas tran dd_min min dd from=1u to=14u
meas tran iout_peak max i(viout) from=1u to=14u
let settle_us = (max(t_last, t_last_low) - 2.5u) * 1e6
echo "settle_after_boost_us = $&settle_us"
wrdata build/blocks/buf_wake.dat err v(ib) v(vbias) v(xbuf.d) v(xbuf.follower_gate) v(ib2) v(xbuf.gate)
.endc
.end
