whole regulator at 5 mA, shorted through 5 ohm into current limit for 10 us and released
.param iload=5m esr=20m
.include $ROOT/benches/whole_circuit.inc

vin vin 0 PWL(0 0 5u {vdd})
ven en_source 0 PWL(0 0 8u 0 8.01u {vdd})

* the short closes at 115 us and opens at 125 us, with 100 ns edges through 1 kohm
vshort short_source 0 PWL(0 0 115u 0 115.1u {vdd} 125u {vdd} 125.1u 0)
rshort_gate short_source short_gate 1k
xshort vout short_gate short_bottom 0 sg13_lv_nmos w=1000u l=0.13u ng=100
rshort short_bottom 0 5

.control
set num_threads=1

* the short turns the reference-side input off, and the well pnp beside it then stopped gear integration
* with a time step too small at every corner, so this deck integrates by the trapezoidal rule at a
* relative tolerance of 5e-4 with a 1e9 ohm shunt at every node. with 1e12 ohm it still stopped at tt
* during the start, and with 1e10 ohm at the ss_bcs crossing. a nanoampere a volt is under 1 % of the
* currents that move this run's nodes
option reltol=5e-4 method=trap rshunt=1e9

save v(vout) i(vin) v(xldo.ramp) v(xldo.limiting) v(xldo.gate) v(xldo.xsoft.tracking)
* the supply starts at 0 v, so the run starts from rest instead of an operating point, which fails at ss_cold
tran 10n 180u 0 100n uic

meas tran vout_before avg v(vout) from=105u to=115u
let error_before = abs(vout_before - 0.85) * 1000
echo "short_error_before_mv = $&error_before"
* the held input current from the first microsecond of the short to its end, and its ripple over the last 5 us
meas tran iin_short avg i(vin) from=116.1u to=125u
let limit_current = -iin_short * 1000
echo "short_input_ma = $&limit_current"
meas tran iin_short_low max i(vin) from=116.1u to=125u
meas tran iin_short_high min i(vin) from=116.1u to=125u
let short_low = -iin_short_low * 1000
let short_high = -iin_short_high * 1000
echo "short_input_min_ma = $&short_low"
echo "short_input_max_ma = $&short_high"
meas tran iin_late_low max i(vin) from=120u to=125u
meas tran iin_late_high min i(vin) from=120u to=125u
let ripple = (iin_late_low - iin_late_high) / iin_short * -100
echo "short_ripple_pct = $&ripple"
meas tran vout_short avg v(vout) from=120u to=125u
echo "short_vout_v = $&vout_short"

* excursion above the band and the last time outside 1% once the short opens
meas tran vout_peak max v(vout) from=125u to=180u
echo "limit_exit_peak_v = $&vout_peak"
let after = time gt 125.1u
let outside = after * (abs(v(vout) - 0.85) gt 0.0085)
let last_outside = vecmax(time * outside)
let recovery = (last_outside gt 125.1u) * abs(last_outside - 125.1u) * 1e6
echo "limit_exit_recovery_us = $&recovery"

set wr_singlescale
set wr_vecnames
wrdata exit.txt v(vout) i(vin) v(xldo.ramp) v(xldo.limiting) v(xldo.gate) v(xldo.xsoft.tracking)
.endc
.end
