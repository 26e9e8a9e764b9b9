henbias buf_ac: buffer loop gain by double injection at the VBIAS and VBFB join, at code, or held in boost
.param code=1024 boost=0
.param tstop=20e-6
.csparam cstop={tstop}
.csparam cscode={code}
.include benches/drive.inc
.include cells/henbias.spice

* the generator wired block by block, with the VBIAS feedback join left open for the probe;
* the splitter's and buffer's BOOST inputs come from the bench, so the loop can be held in boost
xmaster vdd 0 pd ready im_spl im_p im_n boost_master raise sleep hb_master
xsplit vdd 0 sleep boost code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
+ code11 code12 code13 im_spl x ib2 hb_splitter
xcore vdd 0 sleep ssen raise boost ready im_p im_n vdref x ib2 code10 code11 code12 code13
+ vsn vsn vbfb vbias hb_core
xout dout vbias vsn 0 hb_outn
cvbias vbias 0 2p
eboost boosts 0 vdd_src 0 {boost}
rboost boosts boost 1k

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pds 0 0
rpd pds pd 1k

* injection: a series voltage source from vbias (driver side) to vbfb (replica gate), and
* a shunt current into vbias; the transient step of 1 mV checks the closed loop
vinj vbias vbfb dc 0 ac 1 pwl(0 0 1u 0 1.01u -1m)
iinj 0 vbias dc 0 ac 0

* the wake latch is set in normal operation
.nodeset v(ready)={vdd}

.control
set num_threads=1
op
ac dec 20 1 1e9
let tv = -v(vbias) / v(vbfb)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 1e9
let ti = -(i(vinj) - 1) / i(vinj)
let tv2 = ac1.tv
let t = (tv2 * ti - 1) / (tv2 + ti + 2)
let t_db = db(t)
let t_deg = cph(t) * 180 / pi
meas ac ugf_hz when t_db=0 fall=1
meas ac ph_ugf find t_deg at=ugf_hz
* phase taken in (-360, 0] degrees
let pm_deg = 180 + ph_ugf - 360 * ceil(ph_ugf / 360)
let ugf_khz = ugf_hz / 1e3
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"

* the closed-loop step is the cross-check at codes 1024 and up, where it settles within 20 us
alter @iinj[acmag] = 0
if cscode >= 1024
  tran 5n $&cstop 0 20n
  let t_end = cstop
  let t_tail = 0.9 * cstop
  * vbias steps down by 1 mV; overshoot is how far it runs below its final value
  meas tran vb_start avg v(vbias) from=0.5u to=1u
  meas tran vb_end avg v(vbias) from=$&t_tail to=$&t_end
  meas tran vb_min min v(vbias) from=1u to=$&t_end
  let step_mv = (vb_end - vb_start) * 1e3
  let overshoot_pct = 100 * (vb_end - vb_min) / (vb_start - vb_end)
  echo "step_overshoot_pct = $&overshoot_pct"
  echo "step_mv = $&step_mv"
end
.endc
.end
