psrr from vin at the output, trim code held
.param iload=5m esr=20m code=16
.include $ROOT/spice/ldo.spice
.include $ROOT/benches/regulating.inc

vin vin 0 {vdd} ac 1
rload vout 0 {0.85/iload}
vsense sense vout 0

.control
set num_threads=1
op
ac dec 50 10 10meg
set wr_singlescale
set wr_vecnames
wrdata psrr.txt v(vout)
.endc
.end
