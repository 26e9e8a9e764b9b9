hb_buf block: loop gain by double injection at codes 16, 1024, 16383 and held in boost
.include benches/blocks/buf_bench.inc

iib mirror 0 {boost ? im : code*im/16384}
vpd pds 0 0
rpd pds pd 1k
vready readys 0 {vdd}
rready readys ready 1k
vboost boosts 0 {boost*vdd}
rboost boosts boost 1k

xbuf vdd 0 pd ready boost vbp vbn vdref ib ib2 code10 code11 code12 code13 vsn vbfb vbias hb_buf
vinj vbias vbfb dc 0 ac 1
iinj 0 vbias dc 0 ac 0

.control
set num_threads=1
set codes = ( 16 1024 16383 1024 )
set boosts = ( 0 0 0 1 )
let k = 0
foreach c $codes
  let bb = 0
  if k = 3
    let bb = 1
  end
  alterparam code = $c
  alterparam boost = $&bb
  reset
  alter @iinj[acmag] = 0
  alter @vinj[acmag] = 1
  op
  let gm_follower = @m.xbuf.xfollower.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xbuf.xfollower_wide.msky130_fd_pr__nfet_01v8_lvt[gm]
  let f_follower = gm_follower / (2 * pi * 6.6p)
  let dx = v(vdd) - v(ib)
  let dd = (v(xbuf.d) - v(vdref)) * 1e3
  let xw = v(ib) - v(vdref)
  let vb = v(vbias) - v(vsn)
  let idd = -i(vvdd)
  let iout = i(viout)
  set op_plot = $curplot
  echo "case code $c boost $&bb: vdd-x $&dx x-vdref $&xw d-vdref_mv $&dd vbias-vsn $&vb gate $&v(xbuf.gate) fg $&v(xbuf.follower_gate) vdd-fg $&v(vdd) iout $&iout"
  ac dec 20 10 1e9
  let tv = -v(vbias) / v(vbfb)
  set voltage_plot = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 10 1e9
  let ti = -(i(vinj) - 1) / i(vinj)
  let tv2 = {$voltage_plot}.tv
  let t = (tv2 * ti - 1) / (tv2 + ti + 2)
  let t_db = db(t)
  let t_deg = cph(t) * 180 / pi
  meas ac ugf_hz when t_db=0 fall=1
  meas ac ph_ugf find t_deg at=ugf_hz
  let pm = 180 + ph_ugf - 360 * ceil(ph_ugf / 360)
  let ugf = ugf_hz / 1e3
  let ff = {$op_plot}.f_follower / 1e3
  echo "result code $c boost $&bb ugf_khz $&ugf pm_deg $&pm follower_khz $&ff"
  let k = k + 1
end
.endc
.end
