whole regulator: enable, calibration, release and regulation
.param iload=5m esr=20m
.include $ROOT/benches/whole_circuit.inc

* supply ramp, then enable
vin vin 0 PWL(0 0 5u {vdd})
ven en_source 0 PWL(0 0 8u 0 8.01u {vdd})

.control
set num_threads=1

* the whole-circuit transient runs at a relative tolerance of 1e-3, with a 1e10 ohm shunt at every node
* and a gmin of 1e-10 s. the reference-side well pnp stopped the integration at ss_cold and 5 ma with a
* 1e12 ohm shunt, and on three of six mismatch draws there without the gmin. 100 pa a volt is under 1 % of
* the smallest current that charges a node here
option reltol=1e-3 rshunt=1e10 gmin=1e-10

save v(vout) v(en) v(vin) i(vin) i(vload_sense) v(t0_d) v(t1_d) v(t2_d) v(t3_d) v(t4_d) v(ready) v(start_d) v(cal_d)
+ v(xldo.limiting) v(xldo.ramp)
* the supply starts at 0 v, so the run starts from rest instead of an operating point, which fails at ss_cold
tran 10n 140u 0 100n uic

meas tran vout_final avg v(vout) from=130u to=140u
let vout_error = abs(vout_final - 0.85) * 1000
echo "vout_error_mv = $&vout_error"

* drift between the last two 10 us windows, which shows whether the error is read settled
meas tran vout_before avg v(vout) from=120u to=130u
let drift = abs(vout_final - vout_before) * 1000
echo "vout_drift_mv = $&drift"

* input current less the load, after the bleeder is off
meas tran iin_final avg i(vin) from=130u to=140u
meas tran iload_final avg i(vload_sense) from=130u to=140u
let iq = (-iin_final - iload_final) * 1e6
echo "iq_ua = $&iq"

meas tran inrush_neg min i(vin) from=8u to=130u
let inrush_peak = -inrush_neg * 1000
echo "inrush_ma = $&inrush_peak"

meas tran code_b0 avg v(t0_d) from=135u to=140u
meas tran code_b1 avg v(t1_d) from=135u to=140u
meas tran code_b2 avg v(t2_d) from=135u to=140u
meas tran code_b3 avg v(t3_d) from=135u to=140u
meas tran code_b4 avg v(t4_d) from=135u to=140u
meas tran vin_final avg v(vin) from=135u to=140u
let half = vin_final / 2
let code = (code_b0 gt half) + 2 * (code_b1 gt half) + 4 * (code_b2 gt half) + 8 * (code_b3 gt half) + 16 * (code_b4 gt half)
echo "trim_code = $&code"

* release, and arrival as the first time the output reaches 99%
let half_supply = vecmax(v(vin)) / 2
meas tran release_time when v(cal_d)=$&half_supply fall=1
meas tran arrival_time when v(vout)=0.8415 rise=1
let release_us = release_time * 1e6
let arrival_us = arrival_time * 1e6
echo "release_us = $&release_us"
echo "arrival_us = $&arrival_us"

* the current limit's flag rising after release, which a normal start must never do
let flag_high = (v(xldo.limiting) gt half_supply) * (time gt release_time)
let samples = length(flag_high)
let flag_now = flag_high[1,samples-1]
let flag_before = flag_high[0,samples-2]
let flag_rises = mean(flag_now gt flag_before) * (samples - 1)
echo "flag_rises = $&flag_rises"

* the pass gate's release rings the output through the capacitor's inductance for a few ns, which is
* printed on its own, and the fall is read from 0.5 us after release
let fall_from = release_time + 0.5u
meas tran release_high max v(vout) from=$&release_time to=$&fall_from
meas tran release_low min v(vout) from=$&release_time to=$&fall_from
let release_ring = (release_high - release_low) * 1000
echo "release_ring_mv = $&release_ring"

* largest fall of the output below its running peak until arrival
let output = v(vout)
let moment = time
let peak = 0
let fall = 0
let index = 0
while index < samples
  if moment[index] > fall_from
    if moment[index] < arrival_time
      if output[index] > peak
        let peak = output[index]
      end
      if peak - output[index] > fall
        let fall = peak - output[index]
      end
    end
  end
  let index = index + 1
end
let start_fall = fall * 1000
echo "start_fall_mv = $&start_fall"

meas tran ready_time when v(ready)=0.5 rise=1
let ready_us = ready_time * 1e6
echo "ready_us = $&ready_us"

set wr_singlescale
set wr_vecnames
wrdata settle.txt v(vout) v(en)

* input current, ramp and flag through the start
wrdata start.txt i(vin) v(xldo.ramp) v(xldo.limiting)

* trim code and phases for the datasheet's start-up curve
wrdata phases.txt v(t0_d) v(t1_d) v(t2_d) v(t3_d) v(t4_d) v(cal_d) v(start_d) v(ready)
.endc
.end
