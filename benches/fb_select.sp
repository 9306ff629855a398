fb_select on-resistance and off-switch leakage
.param vdd=1.2 vsig=0.5

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vin vin 0 {vdd}
vhigh high 0 {vdd}
xbufhigh calhigh high vin 0 sg13g2_buf_1
xbuflow callow 0 vin 0 sg13g2_buf_1

* reference path closed, divider side at 0 v as during calibration, so the
* reference feeds the off divider switch with 0.5 v across it
vref1 ref1 0 {vsig}
vtap1 tap1 0 0
iref1 0 fb1 dc 0 ac 1
xref vin 0 calhigh ref1 tap1 fb1 fb_select

* divider path closed
vref2 ref2 0 {vsig}
vtap2 tap2 0 {vsig}
itap2 0 fb2 dc 0 ac 1
xtap vin 0 callow ref2 tap2 fb2 fb_select

.control
save v(fb1) v(fb2) i(vref1) i(vref2)
op
let leak_na = abs(i(vref1)) * 1e9
let leak_ref_na = abs(i(vref2)) * 1e9
print leak_na leak_ref_na
ac lin 1 1k 1k
let ron_ohm = mag(v(fb1))
print ron_ohm
let ron_ohm = mag(v(fb2))
print ron_ohm
.endc

.end
