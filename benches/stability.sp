loop gain by tian's method at the sense pin
.param iload=5m esr=20m code=16
.include $ROOT/spice/ldo.spice
.include $ROOT/benches/regulating.inc

vin vin 0 {vdd}
rload vout 0 {0.85/iload}

* probe between the load point and the sense pin
vprobe sense vout dc 0 ac 1
iprobe 0 sense dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 100 1 1g
wrdata stability_v.txt v(sense) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 1 1g
wrdata stability_i.txt v(sense) i(vprobe)
.endc
.end
