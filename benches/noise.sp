output noise at 5 mA, trim code held
.param iload=5m esr=20m code=16
.include $ROOT/spice/ldo.spice
.include $ROOT/benches/regulating.inc

vin vin 0 dc {vdd} ac 1
rload vout 0 {0.85/iload}
vsense sense vout 0

.control
set num_threads=1
save onoise_spectrum onoise_total
noise v(vout) vin dec 20 10 100k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
.end
