hb_reg block: supply current of the reference, the regulator and the bias lines under PD
.include benches/blocks/reg_fixture.inc

vpd pds 0 {vdd}
rpd pds pd 1k
vssen ssens 0 {vdd}
rssen ssens ssen 1k
vraise raises 0 0
rraise raises raise 1k
iload 0 vsn 0
vsense vsn vsns 0

.control
set num_threads=1
tran 5n 1u
meas tran i_reg avg i(vvdd_reg) from=0.5u to=1u
meas tran i_ref avg i(vvdd_ref) from=0.5u to=1u
meas tran i_bias avg i(vvdd) from=0.5u to=1u
meas tran i_ssen avg i(vssen) from=0.5u to=1u
meas tran i_pd avg i(vpd) from=0.5u to=1u
let reg_pd_pa = -i_reg * 1e12
let ref_pd_pa = -i_ref * 1e12
let bias_pd_pa = -i_bias * 1e12
let ssen_pd_pa = -i_ssen * 1e12
let pd_pin_pa = -i_pd * 1e12
echo "reg_pd_pa = $&reg_pd_pa"
echo "ref_pd_pa = $&ref_pd_pa"
echo "bias_pd_pa = $&bias_pd_pa"
echo "ssen_pd_pa = $&ssen_pd_pa"
echo "pd_pin_pa = $&pd_pin_pa"
.endc
.end
