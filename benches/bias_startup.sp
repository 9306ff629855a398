bias start-up after enable from slow and fast vin ramps, and the bias_ok threshold
.param vdd=1.2 tslow=1m tfast=10u tenslow=1.1m tenfast=20u

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vref refsource 0 0.5

* each copy loads pb with 22 units and nb with 45, as in the level above

* slow ramp, then enable
vinslow vin_slow 0 pwl(0 0 {tslow} {vdd})
venslow enpulse_slow 0 pulse(0 {vdd} {tenslow} 2n 2n 1 2)
renslow enpulse_slow enin_slow 1k
xbufslow en_slow enin_slow vin_slow 0 sg13g2_buf_1
rrefslow refsource ref_slow 10k
xslow vin_slow 0 en_slow ref_slow pb_slow nb_slow ok_slow bias
xpbslow 0 pb_slow vin_slow vin_slow sg13_lv_pmos w=42u l=2u ng=21
xnbslow vin_slow nb_slow 0 0 sg13_lv_nmos w=45u l=2u ng=45
xunitslow unit_slow pb_slow vin_slow vin_slow sg13_lv_pmos w=2u l=2u ng=1
vunitslow unit_slow 0 {vdd/2}

* fast ramp, then enable
vinfast vin_fast 0 pwl(0 0 {tfast} {vdd})
venfast enpulse_fast 0 pulse(0 {vdd} {tenfast} 2n 2n 1 2)
renfast enpulse_fast enin_fast 1k
xbuffast en_fast enin_fast vin_fast 0 sg13g2_buf_1
rreffast refsource ref_fast 10k
xfast vin_fast 0 en_fast ref_fast pb_fast nb_fast ok_fast bias
xpbfast 0 pb_fast vin_fast vin_fast sg13_lv_pmos w=42u l=2u ng=21
xnbfast vin_fast nb_fast 0 0 sg13_lv_nmos w=45u l=2u ng=45
xunitfast unit_fast pb_fast vin_fast vin_fast sg13_lv_pmos w=2u l=2u ng=1
vunitfast unit_fast 0 {vdd/2}

* en tied to vin, 1 v/ms
vintied vin_tied 0 pwl(0 0 {vdd*1m} {vdd})
rreftied refsource ref_tied 10k
xtied vin_tied 0 vin_tied ref_tied pb_tied nb_tied ok_tied bias
xpbtied 0 pb_tied vin_tied vin_tied sg13_lv_pmos w=42u l=2u ng=21
xnbtied vin_tied nb_tied 0 0 sg13_lv_nmos w=45u l=2u ng=45

.options method=gear reltol=1e-4

.control
save v(vin_slow) v(en_slow) v(en_fast) i(vunitslow) i(vunitfast) v(ok_slow) v(ok_fast) v(ok_tied) v(vin_tied)
tran 10n 1.4m 0 50n

* a copy that never starts reports the run length, so the row fails and the run stands
let stop = 1.4e-3
let half = 0.5 * v(vin_slow)[length(time) - 1]
let up = v(en_slow) gt half
let enslow = vecmin(time * up + stop * (1 - up))
let up = v(en_fast) gt half
let enfast = vecmin(time * up + stop * (1 - up))
let islow = i(vunitslow)
let ifast = i(vunitfast)
let finalslow = islow[length(time) - 1]
let finalfast = ifast[length(time) - 1]

let reached = (time gt enslow) & (islow ge 0.9 * finalslow)
let tslow90 = vecmin(time * reached + stop * (1 - reached))
let started = finalslow gt 1e-6
let startslow = started * (tslow90 - enslow) + (1 - started) * stop

let reached = (time gt enfast) & (ifast ge 0.9 * finalfast)
let tfast90 = vecmin(time * reached + stop * (1 - reached))
let started = finalfast gt 1e-6
let startfast = started * (tfast90 - enfast) + (1 - started) * stop

let start_us = 1e6 * ((startslow gt startfast) * startslow + (startslow le startfast) * startfast)
print start_us
let bias_ua = 1e6 * ((finalslow lt finalfast) * finalslow + (finalslow ge finalfast) * finalfast)
print bias_ua

let high = (time gt enslow) & (v(ok_slow) gt half)
let okslow = vecmin(time * high + stop * (1 - high)) - enslow
let high = (time gt enfast) & (v(ok_fast) gt half)
let okfast = vecmin(time * high + stop * (1 - high)) - enfast
let bias_ok_us = 1e6 * ((okslow gt okfast) * okslow + (okslow le okfast) * okfast)
print bias_ok_us

* vin just before bias_ok last rose, or the final vin if it never did
let low = v(ok_tied) lt 0.5 * v(vin_tied)
let bias_ok_vin = vecmax(v(vin_tied) * low)
print bias_ok_vin
.endc

.end
