whole regulator re-enabled onto a partly charged output, en low for 5 us after arrival
.param iload=5m esr=20m
.include $ROOT/benches/whole_circuit.inc

* supply ramp, enable, and en low from 105 us to 110 us
vin vin 0 PWL(0 0 5u {vdd})
ven en_source 0 PWL(0 0 8u 0 8.01u {vdd} 105u {vdd} 105.01u 0 110u 0 110.01u {vdd})

.control
set num_threads=1

* the whole-circuit transient runs at a relative tolerance of 1e-3, with a 1e10 ohm shunt at every node,
* as in ldo_cal, which carries the well pnps through where the integration can stop
option reltol=1e-3 rshunt=1e10

save v(vout) v(vin) i(vin) v(cal_d) v(xldo.limiting) v(xldo.ramp)
* the supply starts at 0 v, so the run starts from rest instead of an operating point, which fails at ss_cold
tran 10n 230u 0 100n uic

* output when en falls, and at release of the second calibration
meas tran vout_at_disable find v(vout) at=105u
echo "restart_vout_before_v = $&vout_at_disable"
let half_supply = vecmax(v(vin)) / 2
meas tran release_time when v(cal_d)=$&half_supply fall=2
meas tran vout_at_release find v(vout) at=release_time
echo "restart_vout_release_v = $&vout_at_release"

* peak input current and flag rises from en's return on
meas tran inrush_neg min i(vin) from=110u to=230u
let inrush_peak = -inrush_neg * 1000
echo "inrush_ma = $&inrush_peak"
let flag_high = (v(xldo.limiting) gt half_supply) * (time gt 110u)
let samples = length(flag_high)
let flag_now = flag_high[1,samples-1]
let flag_before = flag_high[0,samples-2]
let flag_rises = mean(flag_now gt flag_before) * (samples - 1)
echo "flag_rises = $&flag_rises"

* back within 1% after en's return, and the error at the end
let after = time gt 110u
let outside = after * (abs(v(vout) - 0.85) gt 0.0085)
let last_outside = vecmax(time * outside)
let restart = (last_outside - 110u) * 1e6
echo "restart_enable_us = $&restart"
meas tran vout_final avg v(vout) from=220u to=230u
let vout_error = abs(vout_final - 0.85) * 1000
echo "vout_error_mv = $&vout_error"

set wr_singlescale
set wr_vecnames
wrdata restart.txt v(vout) i(vin) v(xldo.ramp) v(xldo.limiting) v(cal_d)
.endc
.end
