hb_reg block: wake with 0.2 pF of wiring on every internal logic node
.param ssen=1
.include benches/blocks/reg_fixture.inc

* pd falls at 2 us, boost from 3 to 4 us puts 2 uA of output and replica current on VSN,
* raise falls 1 us after boost, a 1 uA step at 8 us, SSEN flips at 12 us and back at 14 us
vpd pds 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
rpd pds pd 1k
vssen ssens 0 pwl(0 {ssen*vdd} 12u {ssen*vdd} 12.01u {(1-ssen)*vdd} 14u {(1-ssen)*vdd} 14.01u {ssen*vdd})
rssen ssens ssen 1k
vsense vsn vsns 0
vraise raises 0 pwl(0 0 2u 0 2.01u {vdd} 5u {vdd} 5.01u 0)
rraise raises raise 1k
iload 0 vsn pwl(0 0 3u 0 3.01u 2u 4u 2u 4.2u 1n 8u 1n 8.01u 1u)

* wiring on the logic nodes, as on the drawn core and beyond
.param cwire=0.2p
cwire_arm_b xreg.arm_b 0 {cwire}
cwire_armed xreg.armed 0 {cwire}
cwire_armed_b xreg.armed_b 0 {cwire}
cwire_trip_b xreg.trip_b 0 {cwire}
cwire_comp_out xreg.comp_out 0 {cwire}
cwire_q xreg.q 0 {cwire}
cwire_q_b xreg.q_b 0 {cwire}
cwire_preset_b xreg.preset_b 0 {cwire}
cwire_preset xreg.preset 0 {cwire}
cwire_off xreg.off 0 {cwire}
cwire_awake xreg.awake 0 {cwire}
cwire_shift xreg.shift 0 {cwire}
cwire_unshift xreg.unshift 0 {cwire}
cwire_ready ready 0 {cwire}

.save v(vsn) v(vnref) v(ready) v(xreg.arm_b) v(xreg.armed) v(xreg.comp_out) v(xreg.trip_b) v(xreg.q) i(vvdd_reg) i(vvdd_ref) i(vvdd)
.control
set num_threads=1
tran 2n 16u 0 5n
meas tran vnref_v avg v(vnref) from=2.8u to=3u
meas tran ready_t when v(ready)=0.8 rise=1
meas tran up_t when v(vsn)=vnref_v-0.05 rise=1
meas tran near_t when v(vsn)=vnref_v-0.005 rise=1
meas tran vsn_wake_max max v(vsn) from=2u to=3u
meas tran vsn_boost avg v(vsn) from=3.8u to=4u
meas tran vsn_low avg v(vsn) from=7.5u to=8u
meas tran vsn_after max v(vsn) from=4u to=8u
meas tran vsn_step_end avg v(vsn) from=11.5u to=12u
meas tran vsn_ssen_min min v(vsn) from=12u to=16u
meas tran vsn_ssen_max max v(vsn) from=12u to=16u
meas tran idd_reg avg i(vvdd_reg) from=7u to=8u
meas tran idd_ref avg i(vvdd_ref) from=7u to=8u
let ready_us = (ready_t - 2.005e-6) * 1e6
let vsn_up_us = (up_t - 2.005e-6) * 1e6
let vsn_near_us = (near_t - 2.005e-6) * 1e6
let overshoot_mv = (vsn_wake_max - vnref_v) * 1e3
let boost_end_step_mv = (vsn_after - vsn_low) * 1e3
let outside_b = (abs(v(vsn) - vsn_low) gt 1e-3) * (time gt 4e-6) * (time lt 8e-6)
let boost_settle_us = (vecmax(time * outside_b) - 4e-6) * 1e6
let outside_s = (abs(v(vsn) - vsn_step_end) gt 1e-3) * (time gt 8.005e-6) * (time lt 12e-6)
let step_settle_us = (vecmax(time * outside_s) - 8.005e-6) * 1e6
let step_dip_mv = (vsn_low - vecmin(v(vsn) * (time gt 8e-6) * (time lt 12e-6) + 10 * ((time le 8e-6) + (time ge 12e-6)))) * 1e3
let ssen_move_mv = (vsn_ssen_max - vsn_ssen_min) * 1e3
let reg_ua = -idd_reg * 1e6
let ref_ua = -idd_ref * 1e6
echo "ready_us = $&ready_us"
echo "vsn_up_us = $&vsn_up_us"
echo "vsn_near_us = $&vsn_near_us"
echo "overshoot_mv = $&overshoot_mv"
echo "boost_end_step_mv = $&boost_end_step_mv"
echo "boost_settle_us = $&boost_settle_us"
echo "step_dip_mv = $&step_dip_mv"
echo "step_settle_us = $&step_settle_us"
echo "ssen_move_mv = $&ssen_move_mv"
echo "reg_ua = $&reg_ua"
echo "ref_ua = $&ref_ua"
meas tran vsn_at_ready find v(vsn) when v(ready)=0.8 rise=1
meas tran armed_t when v(xreg.armed)=0.8 rise=1
meas tran arm_b_t when v(xreg.arm_b)=0.8 fall=1
meas tran trip_t when v(xreg.trip_b)=0.8 fall=1
let armed_us = (armed_t - 2.005e-6) * 1e6
let arm_b_us = (arm_b_t - 2.005e-6) * 1e6
let trip_us = (trip_t - 2.005e-6) * 1e6
echo "arm_b_us = $&arm_b_us"
echo "armed_us = $&armed_us"
echo "trip_us = $&trip_us"
let tt_ = time
.endc
.end
