henbias reg_ac: VSN regulator loop gain opened at VSNS, load iload into VSN, code 1024
.param code=1024 iload=1u
.include benches/drive.inc
.include benches/blocks.inc

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pds 0 0
rpd pds pd 1k
iload 0 vsn {iload}
vfb vbias vbfb 0

* loop break: the inductor closes the loop at DC, the capacitor carries the test signal
lbreak vsn vsns 1e9
cbreak vsns inj 1
vinj inj 0 dc 0 ac 1

* the wake latch is set in normal operation
.nodeset v(ready)={vdd}

.control
set num_threads=1
op
let ready_v = v(ready)
let vsn_v = v(vsn)
echo "vsn_v = $&vsn_v"
echo "ready_v = $&ready_v"
ac dec 20 1 1e9
let lg = -v(vsn) / v(vsns)
let lg_db = db(lg)
let lg_deg = cph(lg) * 180 / pi
meas ac ugf_hz when lg_db=0 fall=1
meas ac ph_ugf find lg_deg at=ugf_hz
meas ac dc_gain_db find lg_db at=1
* phase taken in (-360, 0] degrees
let pm_deg = 180 + ph_ugf - 360 * ceil(ph_ugf / 360)
let ugf_khz = ugf_hz / 1e3
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "loop_gain_db = $&dc_gain_db"
.endc
.end
