henbias accuracy: DC output current at code, with the buffer's headroom and node capacitances
.param code=1024
.csparam cscode={code}
.include benches/drive.inc
.include benches/dut.inc

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pds 0 0
rpd pds pd 1k

* capacitance probes, one at a time at 100 MHz where every loop has run out of gain
iprx 0 xdut.x dc 0 ac 0
iprd 0 xdut.xcore.xbuf.d dc 0 ac 0
iprb 0 vbias dc 0 ac 0
iprs 0 vsn dc 0 ac 0

* the wake latch is set in normal operation
.nodeset v(xdut.ready)={vdd}

.control
set num_threads=1
op
let im = @m.xdut.xmaster.xmref.msky130_fd_pr__nfet_01v8[id]
let iout = i(viout)
let iout_ratio = iout / (im * cscode / 16384)
let iout_error_pct = 100 * (iout_ratio - 1)
let d_minus_vdref_mv = (v(xdut.xcore.xbuf.d) - v(vdref)) * 1e3
let x_minus_vdref_v = v(xdut.x) - v(vdref)
let vdd_minus_x_v = v(vdd) - v(xdut.x)
let vdd_minus_vg_v = v(vdd) - v(xdut.ib2)
let vbias_v = v(vbias)
let vsn_v = v(vsn)
let im_ua = im * 1e6
echo "iout_error_pct = $&iout_error_pct"
echo "iout_ratio = $&iout_ratio"
echo "d_minus_vdref_mv = $&d_minus_vdref_mv"
echo "x_minus_vdref_v = $&x_minus_vdref_v"
echo "vdd_minus_x_v = $&vdd_minus_x_v"
echo "vdd_minus_vg_v = $&vdd_minus_vg_v"
echo "vbias_v = $&vbias_v"
echo "vsn_v = $&vsn_v"
echo "im_ua = $&im_ua"

* smallest overdrive of the code switches that conduct ([vgs] of a pfet reads as vsg), and the
* highest vsg of those that are off
let on_min = 10
let off_max = -10
let code_left = floor(cscode + 0.5)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let bit = code_left - 2 * floor(code_left / 2)
  let code_left = floor(code_left / 2)
  let vsgo = @m.xdut.xsplit.xswo{$k}.msky130_fd_pr__pfet_01v8_lvt[vgs]
  let vsgd = @m.xdut.xsplit.xswd{$k}.msky130_fd_pr__pfet_01v8_lvt[vgs]
  let ovo = vsgo - abs(@m.xdut.xsplit.xswo{$k}.msky130_fd_pr__pfet_01v8_lvt[vth])
  let ovd = vsgd - abs(@m.xdut.xsplit.xswd{$k}.msky130_fd_pr__pfet_01v8_lvt[vth])
  if bit > 0.5
    if ovo < on_min
      let on_min = ovo
    end
    if vsgd > off_max
      let off_max = vsgd
    end
  else
    if ovd < on_min
      let on_min = ovd
    end
    if vsgo > off_max
      let off_max = vsgo
    end
  end
end
echo "switch_on_overdrive_min_v = $&on_min"
echo "switch_off_vsg_max_v = $&off_max"

alter @iprx[acmag] = 1
ac lin 1 100e6 100e6
let cap_x_pf = imag(1 / v(xdut.x)) / (2 * pi * 100e6) * 1e12
echo "cap_x_pf = $&cap_x_pf"
alter @iprx[acmag] = 0
alter @iprd[acmag] = 1
ac lin 1 100e6 100e6
let cap_d_pf = imag(1 / v(xdut.xcore.xbuf.d)) / (2 * pi * 100e6) * 1e12
echo "cap_d_pf = $&cap_d_pf"
alter @iprd[acmag] = 0
alter @iprb[acmag] = 1
ac lin 1 100e6 100e6
let cap_vbias_pf = imag(1 / v(vbias)) / (2 * pi * 100e6) * 1e12
echo "cap_vbias_pf = $&cap_vbias_pf"
alter @iprb[acmag] = 0
alter @iprs[acmag] = 1
ac lin 1 100e6 100e6
let cap_vsn_pf = imag(1 / v(vsn)) / (2 * pi * 100e6) * 1e12
echo "cap_vsn_pf = $&cap_vsn_pf"
.endc
.end
