hb_reg block: loop gain opened at VSNS and the ota's own gain, loads 1 nA to 10 uA
.include benches/blocks/reg_fixture.inc

vpd pds 0 0
rpd pds pd 1k
vssen ssens 0 {vdd}
rssen ssens ssen 1k
vraise raises 0 0
rraise raises raise 1k
iload 0 vsn 1n

* loop break: the inductor closes the loop at DC, the capacitor carries the test signal
lbreak vsn vsns 1e9
cbreak vsns inj 1
vinj inj 0 dc 0 ac 1

* ready and the held mode are latches, set here as after a wake
.nodeset v(ready)={vdd} v(xreg.unshift)=0

.control
set num_threads=1
let loads = vector(5)
let loads[0] = 1e-9
let loads[1] = 1e-8
let loads[2] = 1e-7
let loads[3] = 1e-6
let loads[4] = 1e-5
let pm_min = 360
let k = 0
while k < 5
  let load = loads[k]
  alter iload dc = $&load
  op
  let vsn_v = v(vsn)
  let vnref_v = v(vnref)
  let ready_v = v(ready)
  echo "load_$&k = $&load vsn = $&vsn_v vnref = $&vnref_v ready = $&ready_v"
  ac dec 20 1 1e9
  let lg = -v(vsn) / v(vsns)
  let lg_db = db(lg)
  let lg_deg = cph(lg) * 180 / pi
  let ota_db = db(v(xreg.shunt_gate) / v(vsns))
  meas ac ugf_hz when lg_db=0 fall=1
  meas ac ph_ugf find lg_deg at=ugf_hz
  meas ac loop_db find lg_db at=1
  meas ac ota_gain_db find ota_db at=1
  let pm_deg = 180 + ph_ugf - 360 * ceil(ph_ugf / 360)
  let ugf_khz = ugf_hz / 1e3
  echo "pm_deg_$&k = $&pm_deg"
  echo "ugf_khz_$&k = $&ugf_khz"
  echo "loop_db_$&k = $&loop_db"
  echo "ota_gain_db_$&k = $&ota_gain_db"
  if pm_deg < pm_min
    let pm_min = pm_deg
  end
  let k = k + 1
end
echo "pm_min_deg = $&pm_min"
.endc
.end
