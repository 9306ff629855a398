whole regulator with en tied to vin through a slow or fast supply ramp
.param iload=50u esr=20m vstep=0.9
.include $ROOT/benches/whole_circuit.inc

* supply steps to vstep in 5 us and then ramps at 1 V/ms, en follows vin
vin vin 0 PWL(0 0 5u {min(vstep, vdd)} {5u + max(vdd - vstep, 1m) * 1m} {vdd})
ven en_source vin 0
.csparam tstop={5u + max(vdd - vstep, 1m) * 1m + 140u}

.control
set num_threads=1

* with a code model present, xspice lowers the truncation-error tolerance of the whole circuit from 7 to 1.
* the analog default gives the same output error here (1.86 mv after the slow ramp) in under a third of the time.
set xtrtol=7

* the whole-circuit transient runs at a relative tolerance of 1e-3. gear integration alone stopped at
* 284 us of the slow ramp with a time step too small at the reference pin and the well pnp, and the
* trapezoidal rule at 218 us with the soft start's copy composite in place, and with a 1e10 ohm shunt
* at every node the fast step stopped at 18 us at the reference pin. gear integration with the shunt and
* a gmin of 1e-10 s runs through.
option reltol=1e-3 rshunt=1e10 gmin=1e-10

let t_settled = tstop - 10u
save v(vout) v(en) v(vin) i(vin) i(vload_sense) v(t0_d) v(t1_d) v(t2_d) v(t3_d) v(t4_d) v(ready) v(start_d) v(cal_d)
* the supply starts at 0 v, so the run starts from rest instead of an operating point, which fails at ss_cold
tran 10n $&tstop 0 100n uic

meas tran vout_final avg v(vout) from=$&t_settled to=$&tstop
let vout_error = abs(vout_final - 0.85) * 1000
echo "vout_error_mv = $&vout_error"

* input current less the load, after the bleeder is off
meas tran iin_final avg i(vin) from=$&t_settled to=$&tstop
meas tran iload_final avg i(vload_sense) from=$&t_settled to=$&tstop
let iq = (-iin_final - iload_final) * 1e6
echo "iq_ua = $&iq"

meas tran inrush_neg min i(vin) from=5u to=$&t_settled
let inrush_peak = -inrush_neg * 1000
echo "inrush_ma = $&inrush_peak"

meas tran code_b0 avg v(t0_d) from=$&t_settled to=$&tstop
meas tran code_b1 avg v(t1_d) from=$&t_settled to=$&tstop
meas tran code_b2 avg v(t2_d) from=$&t_settled to=$&tstop
meas tran code_b3 avg v(t3_d) from=$&t_settled to=$&tstop
meas tran code_b4 avg v(t4_d) from=$&t_settled to=$&tstop
meas tran vin_final avg v(vin) from=$&t_settled to=$&tstop
let half = vin_final / 2
let code = (code_b0 gt half) + 2 * (code_b1 gt half) + 4 * (code_b2 gt half) + 8 * (code_b3 gt half) + 16 * (code_b4 gt half)
echo "trim_code = $&code"

meas tran ready_time when v(ready)=0.5 rise=1
let ready_us = ready_time * 1e6
echo "ready_us = $&ready_us"
meas tran vin_release find v(vin) when v(cal_d)=0.5 fall=1
echo "vin_at_release = $&vin_release"

.endc
.end
