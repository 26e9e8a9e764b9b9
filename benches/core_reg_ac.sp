henbias core_reg_ac: hb_core alone, VSN regulator loop gain opened at VSNS, load iload into VSN
.param iload=1u
.include cells/hb_core.spice
.include cells/hb_outn.spice

vvdd vdd 0 {vdd}

* bias lines and code currents as the master and splitter deliver them at code 1024
iim_p im_p 0 1u
iim_n vdd im_n 1u
iib vdd ib 62.5n
iib2 vdd ib2 62.5n

* pins through 1 kOhm: awake, shifted source on, code 1024
rpd 0 pd 1k
rraise 0 raise 1k
rboost 0 boost 1k
vssen ssens 0 {vdd}
rssen ssens ssen 1k
vc10 c10s 0 {vdd}
rc10 c10s code10 1k
rc11 0 code11 1k
rc12 0 code12 1k
rc13 0 code13 1k

* output device at 0.9 V, VDREF tied to it through 1 kOhm, 2 pF of VBIAS wiring
vdrain drain 0 0.9
rdref drain vdref 1k
xout drain vbias vsn 0 hb_outn
cvbias vbias 0 2p
iload 0 vsn {iload}

xcore vdd 0 pd ssen raise boost ready im_p im_n vdref ib ib2 code10 code11 code12 code13
+ vsn vsns vbias vbias hb_core

* loop break: VSNS follows VSN with the test signal in series, so the loop is closed for the
* operating point by every method, the transient fallback included, where an inductor of
* 1e9 H held VSNS near 0 V at ss_cold on the extracted core
ebreak vsns_copy 0 vsn 0 1
vinj vsns vsns_copy dc 0 ac 1

* the wake latch is set in normal operation
.nodeset v(ready)={vdd}

.control
set num_threads=1
op
let vsn_v = v(vsn)
let ready_v = v(ready)
echo "vsn_v = $&vsn_v"
echo "ready_v = $&ready_v"
ac dec 20 1 1e9
let lg = -v(vsn) / v(vsns)
let lg_db = db(lg)
let lg_deg = cph(lg) * 180 / pi
meas ac ugf_hz when lg_db=0 fall=1
meas ac ph_ugf find lg_deg at=ugf_hz
* phase taken in (-360, 0] degrees
let pm_deg = 180 + ph_ugf - 360 * ceil(ph_ugf / 360)
let ugf_khz = ugf_hz / 1e3
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
.endc
.end
