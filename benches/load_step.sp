load step from 0.5 to 5 mA with 1 us edges
.param esr=20m code=16
.include $ROOT/spice/ldo.spice
.include $ROOT/benches/regulating.inc

vin vin 0 {vdd}
vsense sense vout 0
rload vout 0 1.7k
iload_step vout 0 PWL(0 0 10u 0 11u 4.5m)

.control
set num_threads=1
save v(vout)
tran 10n 40u
meas tran vout_before avg v(vout) from=8u to=10u
meas tran vout_low min v(vout) from=10u to=40u
let undershoot = (vout_before - vout_low) * 1000
echo "undershoot_mv = $&undershoot"
meas tran vout_after avg v(vout) from=35u to=40u
let load_regulation = (vout_before - vout_after) * 1000
echo "load_regulation_mv = $&load_regulation"

* output for the datasheet's load-step curve
set wr_singlescale
set wr_vecnames
wrdata load_step.txt v(vout)
.endc
.end
