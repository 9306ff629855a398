whole regulator at 5 mA with a 1 us supply dip to 1.08 V after it has settled
.param iload=5m esr=20m vdip=1.08
.include $ROOT/benches/whole_circuit.inc

* supply ramp, enable, and the dip at 115 us with 100 ns edges
vin vin 0 PWL(0 0 5u {vdd} 115u {vdd} 115.1u {vdip} 116.1u {vdip} 116.2u {vdd})
ven en_source 0 PWL(0 0 8u 0 8.01u {vdd})

.control
set num_threads=1

* at ss_cold gear integration stopped at 133 us, after the dip, with a time step too small at a well pnp,
* and the trapezoidal rule alone at 83 us, with a 1e12 ohm shunt at every node at 24.5 us and with a
* 1e10 ohm shunt at 27.5 us, during the start. the trapezoidal rule at a relative tolerance of 5e-4
* with a 1e9 ohm shunt, as in the overload deck, runs through
option reltol=5e-4 method=trap rshunt=1e9

save v(vout) v(vin) v(bias_ok) v(t0_d) v(t1_d) v(t2_d) v(t3_d) v(t4_d) v(cal_d) v(ready)
* the supply starts at 0 v, so the run starts from rest instead of an operating point, which fails at ss_cold
tran 10n 140u 0 100n uic

* code before the dip and at the end
let half = 0.5 * v(vin)[length(time) - 1]
meas tran before_b0 find v(t0_d) at=114u
meas tran before_b1 find v(t1_d) at=114u
meas tran before_b2 find v(t2_d) at=114u
meas tran before_b3 find v(t3_d) at=114u
meas tran before_b4 find v(t4_d) at=114u
meas tran after_b0 find v(t0_d) at=140u
meas tran after_b1 find v(t1_d) at=140u
meas tran after_b2 find v(t2_d) at=140u
meas tran after_b3 find v(t3_d) at=140u
meas tran after_b4 find v(t4_d) at=140u
let code_before = (before_b0 gt half) + 2 * (before_b1 gt half) + 4 * (before_b2 gt half) + 8 * (before_b3 gt half) + 16 * (before_b4 gt half)
let code_after = (after_b0 gt half) + 2 * (after_b1 gt half) + 4 * (after_b2 gt half) + 8 * (after_b3 gt half) + 16 * (after_b4 gt half)
let code_change = abs(code_after - code_before)
echo "trim_code = $&code_after"
echo "dip_code_change = $&code_change"

* cal rising or ready falling after the dip means a new calibration
meas tran cal_after max v(cal_d) from=114u to=140u
meas tran ready_after min v(ready) from=114u to=140u
meas tran bias_ok_low min v(bias_ok) from=114u to=140u
let recal = (cal_after gt half) + (ready_after lt half)
echo "dip_recalibrated = $&recal"
let bias_ok_min = bias_ok_low
echo "dip_bias_ok_min_v = $&bias_ok_min"

* settled before the dip, then the last time outside 1% after vin returns
meas tran vout_before avg v(vout) from=105u to=115u
let error_before = abs(vout_before - 0.85) * 1000
echo "dip_error_before_mv = $&error_before"
let after = time gt 116.2u
let outside = after * (abs(v(vout) - 0.85) gt 0.0085)
let last_outside = vecmax(time * outside)
let recovery = (last_outside gt 116.2u) * abs(last_outside - 116.2u) * 1e6
echo "dip_recovery_us = $&recovery"
meas tran vout_low min v(vout) from=115u to=140u
let dip_depth = (0.85 - vout_low) * 1000
echo "dip_vout_drop_mv = $&dip_depth"
.endc
.end
