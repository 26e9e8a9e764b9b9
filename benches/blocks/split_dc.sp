master plus splitter: operating point at one code
.param code=1024 ib_v=1.3
.csparam cscode={code}
.include benches/drive.inc
.include cells/hb_master.spice
.include cells/hb_splitter.spice
.include benches/blocks/split_load.inc

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pds 0 0
rpd pds pd 1k
xmaster vdd 0 pd ready im_spl im_p im_n boost raise sleep hb_master
xsplit vdd 0 sleep boost code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
+ code11 code12 code13 im_spl ib ib2 hb_splitter
.nodeset v(ready)={vdd}

.control
set num_threads=1
op
let im = @m.xmaster.xmref.msky130_fd_pr__nfet_01v8[id]
let im_spl_i = @m.xmaster.xcspl.msky130_fd_pr__nfet_01v8[id]
let out_i = @m.xsplit.xcaso.msky130_fd_pr__nfet_01v8_lvt[id]
let ib_error_pct = 100 * (i(vib) / (im * cscode / 16384) - 1)
let ib2_error_pct = 100 * (i(vib2) / (im * cscode / 16384) - 1)
let spl_error_pct = 100 * (im_spl_i / im - 1)
let ladder_error_pct = 100 * (out_i / (im_spl_i * cscode / 16384) - 1)
let mirror_error_pct = 100 * (i(vib) / out_i - 1)
let dump_mv = 1000 * (v(xsplit.dump) - v(xsplit.out))

* switch overdrive ([vgs] of a pfet reads as vsg): the smallest vsg - |vth| of the switches that
* conduct, and the highest vsg of those that are off
let on_min = 10
let off_max = -10
let code_left = floor(cscode + 0.5)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let bit = code_left - 2 * floor(code_left / 2)
  let code_left = floor(code_left / 2)
  let vsgo = @m.xsplit.xswo{$k}.msky130_fd_pr__pfet_01v8_lvt[vgs]
  let vsgd = @m.xsplit.xswd{$k}.msky130_fd_pr__pfet_01v8_lvt[vgs]
  let ovo = vsgo - abs(@m.xsplit.xswo{$k}.msky130_fd_pr__pfet_01v8_lvt[vth])
  let ovd = vsgd - abs(@m.xsplit.xswd{$k}.msky130_fd_pr__pfet_01v8_lvt[vth])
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
let im_ua = im * 1e6
let out_v = v(xsplit.out)
let og_v = v(xsplit.og)
let dg_v = v(xsplit.dg)
let vg_v = v(xsplit.vg)
let vgc_v = v(xsplit.vgc)
let vcd_v = v(xsplit.vcd)
let spl_v = v(im_spl)
echo "im_ua = $&im_ua"
echo "ib_error_pct = $&ib_error_pct"
echo "ib2_error_pct = $&ib2_error_pct"
echo "spl_error_pct = $&spl_error_pct"
echo "ladder_error_pct = $&ladder_error_pct"
echo "mirror_error_pct = $&mirror_error_pct"
echo "dump_minus_out_mv = $&dump_mv"
echo "switch_on_overdrive_min_v = $&on_min"
echo "switch_off_vsg_max_v = $&off_max"
echo "out_v = $&out_v"
echo "og_v = $&og_v"
echo "dg_v = $&dg_v"
echo "vg_v = $&vg_v"
echo "vgc_v = $&vgc_v"
echo "vcd_v = $&vcd_v"
echo "im_spl_v = $&spl_v"
.endc
.end
