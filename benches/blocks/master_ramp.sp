master plus splitter: 10 us supply ramp with pd low, code 1024
.param code=1024 ib_v=1.3
.csparam cscode={code}
.include benches/drive.inc
.include cells/hb_master.spice
.include cells/hb_splitter.spice
.include benches/blocks/split_load.inc

vvdd vdd_src 0 pwl(0 0 10u {vdd})
rvdd vdd_src vdd 1
vpd pds 0 0
rpd pds pd 1k
xmaster vdd 0 pd ready im_spl im_p im_n boost raise sleep hb_master
xsplit vdd 0 sleep boost code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
+ code11 code12 code13 im_spl ib ib2 hb_splitter

.save v(vdd) i(vib) v(sleep) v(ready) v(boost) v(raise) v(xmaster.tcap)
.save @m.xmaster.xmref.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
tran 5n 20u 0 10n
let im = @m.xmaster.xmref.msky130_fd_pr__nfet_01v8[id]
meas tran im_end avg im from=19.5u to=20u
meas tran ib_end avg i(vib) from=19.5u to=20u
meas tran t_sleep when v(sleep)=v(vdd)/2 fall=last
meas tran vdd_sleep find v(vdd) at=t_sleep
meas tran im_sleep find im at=t_sleep
meas tran sleep_max max v(sleep) from=0 to=t_sleep
meas tran t_ready when v(ready)=0.9 rise=1
meas tran t_boost_on when v(boost)=0.9 rise=1
meas tran t_boost_off when v(boost)=0.9 fall=1
meas tran boost_early max v(boost) from=0 to=t_sleep
let boost_us = (t_boost_off - t_boost_on) * 1e6
let sleep_at_us = t_sleep * 1e6
let im_sleep_pct = 100 * (im_sleep / im_end - 1)
let ib_ratio = ib_end / (im_end * cscode / 16384)
let im_ua = im_end * 1e6
echo "im_ua = $&im_ua"
echo "sleep_at_us = $&sleep_at_us"
echo "vdd_at_sleep = $&vdd_sleep"
echo "im_at_sleep_pct = $&im_sleep_pct"
echo "boost_before_sleep = $&boost_early"
echo "boost_us = $&boost_us"
echo "ib_ratio = $&ib_ratio"
.endc
.end
