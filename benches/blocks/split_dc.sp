master plus splitter: operating point at one code
.param code=1024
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
let ib_error_pct = 100 * (i(vib) / (im * cscode / 16384) - 1)
let ib2_error_pct = 100 * (i(vib2) / (im * cscode / 16384) - 1)
let spl_error_pct = 100 * (@m.xmaster.xcspl.msky130_fd_pr__nfet_01v8[id] / im - 1)
let dump_mv = 1000 * (v(xsplit.dump) - v(xsplit.out))

* switch overdrive: the smallest vgs - vth of the switches that conduct, and the highest vgs of
* those that are off
let on_min = 10
let off_max = -10
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let bit = floor(cscode / 2^$k) - 2 * floor(cscode / 2^($k + 1))
  let ovo = @m.xsplit.xswo{$k}.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xsplit.xswo{$k}.msky130_fd_pr__nfet_01v8_lvt[vth]
  let ovd = @m.xsplit.xswd{$k}.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xsplit.xswd{$k}.msky130_fd_pr__nfet_01v8_lvt[vth]
  let vgso = @m.xsplit.xswo{$k}.msky130_fd_pr__nfet_01v8_lvt[vgs]
  let vgsd = @m.xsplit.xswd{$k}.msky130_fd_pr__nfet_01v8_lvt[vgs]
  if bit > 0.5
    if ovo < on_min
      let on_min = ovo
    end
    if vgsd > off_max
      let off_max = vgsd
    end
  else
    if ovd < on_min
      let on_min = ovd
    end
    if vgso > off_max
      let off_max = vgso
    end
  end
end
let im_ua = im * 1e6
let out_v = v(xsplit.out)
let spl_v = v(im_spl)
echo "im_ua = $&im_ua"
echo "ib_error_pct = $&ib_error_pct"
echo "ib2_error_pct = $&ib2_error_pct"
echo "spl_error_pct = $&spl_error_pct"
echo "out_v = $&out_v"
echo "dump_minus_out_mv = $&dump_mv"
echo "im_spl_v = $&spl_v"
echo "switch_on_overdrive_min_v = $&on_min"
echo "switch_off_vgs_max_v = $&off_max"
.endc
.end
