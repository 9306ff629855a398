whole regulator with a 200 ns en-low pulse after it has settled
.param iload=50u esr=20m
.include $ROOT/benches/whole_circuit.inc

* supply ramp, enable, and the enable pulse at 110 us
vin vin 0 PWL(0 0 5u {vdd})
ven en_source 0 PWL(0 0 8u 0 8.01u {vdd} 110u {vdd} 110.01u 0 110.2u 0 110.21u {vdd})

.control
set num_threads=1

* the whole-circuit transient runs at a relative tolerance of 1e-3
option reltol=1e-3

save v(vout) v(en) v(vin) i(vin) i(vload_sense) v(t0_d) v(t1_d) v(t2_d) v(t3_d) v(t4_d) v(ready) v(start_d) v(cal_d)
* the supply starts at 0 v, so the run starts from rest instead of an operating point, which fails at ss_cold
tran 10n 230u 0 100n uic

meas tran vout_final avg v(vout) from=220u to=230u
let vout_error = abs(vout_final - 0.85) * 1000
echo "vout_error_mv = $&vout_error"

* input current less the load, after the bleeder is off
meas tran iin_final avg i(vin) from=220u to=230u
meas tran iload_final avg i(vload_sense) from=220u to=230u
let iq = (-iin_final - iload_final) * 1e6
echo "iq_ua = $&iq"

meas tran inrush_neg min i(vin) from=8u to=220u
let inrush_peak = -inrush_neg * 1000
echo "inrush_ma = $&inrush_peak"

meas tran code_b0 avg v(t0_d) from=220u to=230u
meas tran code_b1 avg v(t1_d) from=220u to=230u
meas tran code_b2 avg v(t2_d) from=220u to=230u
meas tran code_b3 avg v(t3_d) from=220u to=230u
meas tran code_b4 avg v(t4_d) from=220u to=230u
meas tran vin_final avg v(vin) from=220u to=230u
let half = vin_final / 2
let code = (code_b0 gt half) + 2 * (code_b1 gt half) + 4 * (code_b2 gt half) + 8 * (code_b3 gt half) + 16 * (code_b4 gt half)
echo "trim_code = $&code"

meas tran ready_time when v(ready)=0.5 rise=2
let ready_us = ready_time * 1e6
echo "ready_again_us = $&ready_us"

.endc
.end
