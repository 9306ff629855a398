output noise at 5 mA by device group, trim code held
.param iload=5m esr=20m code=16
.include $ROOT/spice/ldo.spice
.include $ROOT/benches/regulating.inc

vin vin 0 dc {vdd} ac 1
rload vout 0 {0.85/iload}
vsense sense vout 0

.control
set num_threads=1
noise v(vout) vin dec 20 10 100k 1
setplot noise2
print all > noise_parts.txt
.endc
.end
