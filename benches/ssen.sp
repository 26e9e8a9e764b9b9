henbias ssen: code 1 with the shifted source on, against an output nfet with gate and source grounded
.param code=1
.csparam cscode={code}
.include benches/drive.inc
.include benches/dut.inc

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pds 0 0
rpd pds pd 1k

* reference device: gate and source grounded, drain at 0.9 V
vdoff doff 0 0.9
xoff doff 0 0 0 hb_outn

* the wake latch is set in normal operation
.nodeset v(xdut.ready)={vdd}

.control
set num_threads=1

* operating point, retried with gmin 1% higher each time while the cascode and the OUT mirror
* disagree by over 10%, the mark of ngspice's transient fallback stopping before x settles
let attempt = 0
let held = 0
while held < 0.5
  op
  let ib = abs(@m.xdut.xsplit.xpib.msky130_fd_pr__pfet_01v8_lvt[id])
  let icas = abs(@m.xdut.xcore.xbuf.xcascode.msky130_fd_pr__nfet_01v8_lvt[id])
  let x_balance = icas / ib - 1
  if abs(x_balance) < 0.1
    let held = 1
  else
    let attempt = attempt + 1
    if attempt > 7
      let held = 1
    end
    let gmin_next = 1e-15 * (1 + 0.01 * attempt)
    option gmin = $&gmin_next
  end
end
echo "op_attempts = $&attempt"
echo "x_balance = $&x_balance"
let im = @m.xdut.xmaster.xmref.msky130_fd_pr__nfet_01v8[id]
let iout = i(viout)
let ioff = -i(vdoff)
let iout_ratio = iout / (im * cscode / 16384)
let off_ratio = ioff / iout
let iout_pa = iout * 1e12
let ioff_pa = ioff * 1e12
let vbias_minus_vsn_mv = (v(vbias) - v(vsn)) * 1e3
echo "iout_ratio = $&iout_ratio"
echo "off_ratio = $&off_ratio"
echo "iout_pa = $&iout_pa"
echo "ioff_pa = $&ioff_pa"
echo "vbias_minus_vsn_mv = $&vbias_minus_vsn_mv"
.endc
.end
