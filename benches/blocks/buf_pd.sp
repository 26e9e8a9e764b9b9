hb_buf block: operating point and supply current under power-down
.include benches/blocks/buf_bench.inc

iib mirror 0 0
vpd pds 0 {vdd}
rpd pds pd 1k
vready readys 0 0
rready readys ready 1k
vboost boosts 0 0
rboost boosts boost 1k

xbuf vdd_buf 0 pd ready boost vbp_pd vbn_pd vdref ib ib2 code10 code11 code12 code13 vsn vbias vbias hb_buf

* bias lines at their off rails, as the core pulls them under pd, and the buffer's own supply
vbp_off vbp_pd 0 {vdd}
vbn_off vbn_pd 0 0
vvdd_buf vdd vdd_buf 0

.control
set num_threads=1
op
let idd_pd_na = i(vvdd_buf) * 1e9
let iref_na = i(viref) * 1e9
let x = v(ib)
let dnode = v(xbuf.d)
let fg = v(xbuf.follower_gate)
echo "pd state: x $&x d $&dnode fg $&fg vbias $&v(vbias)"
echo "idd_buffer_pd_na = $&idd_pd_na"
echo "iref_pd_na = $&iref_na"
.endc
.end
