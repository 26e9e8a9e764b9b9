master plus splitter: pd falls at 3 us, code 1024
.param code=1024 ib_v=1.3
.csparam cscode={code}
.include benches/drive.inc
.include cells/hb_master.spice
.include cells/hb_splitter.spice
.include benches/blocks/split_load.inc

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pds 0 pwl(0 {vdd} 3u {vdd} 3.01u 0)
rpd pds pd 1k
xmaster vdd 0 pd ready im_spl im_p im_n boost raise sleep hb_master
xsplit vdd 0 sleep boost code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
+ code11 code12 code13 im_spl ib ib2 hb_splitter

.save v(vdd) i(vvdd) i(vib) v(sleep) v(ready) v(boost) v(raise) v(xmaster.tcap) v(xmaster.rcap)
.save @m.xmaster.xmref.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
tran 5n 10u 0 10n
let im = @m.xmaster.xmref.msky130_fd_pr__nfet_01v8[id]
meas tran im_end avg im from=9.5u to=10u
meas tran ib_end avg i(vib) from=9.5u to=10u
meas tran idd_pd avg i(vvdd) from=2u to=2.9u
meas tran idd_end avg i(vvdd) from=9.5u to=10u
meas tran t_sleep when v(sleep)=0.9 fall=1
meas tran t_ready when v(ready)=0.9 rise=1

* master start: last sample outside 1% of the final im before ready, where boost starts to
* kick the copies
let outside = abs(im/im_end - 1) gt 0.01
let im_start_us = (vecmax(time * outside * (time lt t_ready)) - 3.005e-6) * 1e6
let im_after = abs(im/im_end - 1) * (time gt t_ready)
let im_kick_pct = vecmax(im_after) * 100
meas tran t_boost_on when v(boost)=0.9 rise=1
meas tran t_boost_off when v(boost)=0.9 fall=1
meas tran t_raise_off when v(raise)=0.9 fall=1
let boost_us = (t_boost_off - t_boost_on) * 1e6
let raise_after_us = (t_raise_off - t_boost_off) * 1e6
let sleep_us = (t_sleep - 3.005e-6) * 1e6
let ib_ratio = ib_end / (im_end * cscode / 16384)
let idd_pd_na = -idd_pd * 1e9
let idd_ua = -idd_end * 1e6
let im_ua = im_end * 1e6
echo "im_ua = $&im_ua"
echo "im_start_us = $&im_start_us"
echo "im_kick_pct = $&im_kick_pct"
echo "sleep_us = $&sleep_us"
echo "boost_us = $&boost_us"
echo "raise_after_us = $&raise_after_us"
echo "ib_ratio = $&ib_ratio"
echo "idd_ua = $&idd_ua"
echo "idd_pd_na = $&idd_pd_na"
.endc
.end
