bias start-up after enable from slow and fast vin ramps, and the bias_ok thresholds
.param vdd=1.2 tslow=1m tfast=10u tenslow=1.1m tenfast=20u tinslow=0.9m tinfast=5u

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

* slow ramp, enabled part-way up
vinslowramp vin_slowramp 0 pwl(0 0 {tslow} {vdd})
venslowramp enpulse_slowramp 0 pulse(0 {vdd} {tinslow} 2n 2n 1 2)
renslowramp enpulse_slowramp enin_slowramp 1k
xbufslowramp en_slowramp enin_slowramp vin_slowramp 0 sg13g2_buf_1
rrefslowramp refsource ref_slowramp 10k
xslowramp vin_slowramp 0 en_slowramp ref_slowramp pb_slowramp nb_slowramp ok_slowramp bias
xpbslowramp 0 pb_slowramp vin_slowramp vin_slowramp sg13_lv_pmos w=42u l=2u ng=21
xnbslowramp vin_slowramp nb_slowramp 0 0 sg13_lv_nmos w=45u l=2u ng=45
xunitslowramp unit_slowramp pb_slowramp vin_slowramp vin_slowramp sg13_lv_pmos w=2u l=2u ng=1
vunitslowramp unit_slowramp 0 {vdd/2}

* fast ramp, enabled half-way up
vinfastramp vin_fastramp 0 pwl(0 0 {tfast} {vdd})
venfastramp enpulse_fastramp 0 pulse(0 {vdd} {tinfast} 2n 2n 1 2)
renfastramp enpulse_fastramp enin_fastramp 1k
xbuffastramp en_fastramp enin_fastramp vin_fastramp 0 sg13g2_buf_1
rreffastramp refsource ref_fastramp 10k
xfastramp vin_fastramp 0 en_fastramp ref_fastramp pb_fastramp nb_fastramp ok_fastramp bias
xpbfastramp 0 pb_fastramp vin_fastramp vin_fastramp sg13_lv_pmos w=42u l=2u ng=21
xnbfastramp vin_fastramp nb_fastramp 0 0 sg13_lv_nmos w=45u l=2u ng=45
xunitfastramp unit_fastramp pb_fastramp vin_fastramp vin_fastramp sg13_lv_pmos w=2u l=2u ng=1
vunitfastramp unit_fastramp 0 {vdd/2}

* en tied to vin, up at 1 v/ms, then down to 0.8 v and back at 4 v/ms
vintied vin_tied 0 pwl(0 0 {vdd*1m} {vdd} 1.34m {vdd} {1.34m+(vdd-0.8)*0.25m} 0.8 {1.34m+(vdd-0.8)*0.5m} {vdd})
rreftied refsource ref_tied 10k
xtied vin_tied 0 vin_tied ref_tied pb_tied nb_tied ok_tied bias
xpbtied 0 pb_tied vin_tied vin_tied sg13_lv_pmos w=42u l=2u ng=21
xnbtied vin_tied nb_tied 0 0 sg13_lv_nmos w=45u l=2u ng=45

.options method=gear reltol=1e-4

.control
save v(vin_slow) v(en_slow) v(en_fast) v(en_slowramp) v(en_fastramp) i(vunitslow) i(vunitfast)
+ i(vunitslowramp) i(vunitfastramp) v(ok_slow) v(ok_fast) v(ok_tied) v(vin_tied)
tran 10n 1.6m 0 50n

* a copy that never starts reports the run length, so the row fails and the run stands
let stop = 1.6e-3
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

* the copies enabled during the ramps, against the current each reaches at full vin
let up = v(en_slowramp) gt 0.5 * v(en_slowramp)[length(time) - 1]
let enslowramp = vecmin(time * up + stop * (1 - up))
let up = v(en_fastramp) gt 0.5 * v(en_fastramp)[length(time) - 1]
let enfastramp = vecmin(time * up + stop * (1 - up))
let islowramp = i(vunitslowramp)
let ifastramp = i(vunitfastramp)
let finalslowramp = islowramp[length(time) - 1]
let finalfastramp = ifastramp[length(time) - 1]

let reached = (time gt enslowramp) & (islowramp ge 0.9 * finalslowramp)
let tslowramp90 = vecmin(time * reached + stop * (1 - reached))
let started = finalslowramp gt 1e-6
let startslowramp = started * (tslowramp90 - enslowramp) + (1 - started) * stop

let reached = (time gt enfastramp) & (ifastramp ge 0.9 * finalfastramp)
let tfastramp90 = vecmin(time * reached + stop * (1 - reached))
let started = finalfastramp gt 1e-6
let startfastramp = started * (tfastramp90 - enfastramp) + (1 - started) * stop

let startsteady = (startslow gt startfast) * startslow + (startslow le startfast) * startfast
let startramp = (startslowramp gt startfastramp) * startslowramp + (startslowramp le startfastramp) * startfastramp
let start_us = 1e6 * ((startsteady gt startramp) * startsteady + (startsteady le startramp) * startramp)
print start_us
let start_slow_ramp_us = 1e6 * startslowramp
let start_fast_ramp_us = 1e6 * startfastramp
print start_slow_ramp_us start_fast_ramp_us
let bias_ua = 1e6 * ((finalslow lt finalfast) * finalslow + (finalslow ge finalfast) * finalfast)
print bias_ua

let high = (time gt enslow) & (v(ok_slow) gt half)
let okslow = vecmin(time * high + stop * (1 - high)) - enslow
let high = (time gt enfast) & (v(ok_fast) gt half)
let okfast = vecmin(time * high + stop * (1 - high)) - enfast
let bias_ok_us = 1e6 * ((okslow gt okfast) * okslow + (okslow le okfast) * okfast)
print bias_ok_us

* vin just before bias_ok last rose on the slow ramp, or the top of the ramp if it never did,
* then vin as bias_ok falls on the way down, or 10 v if it never does
let top = {1.34e-3}
let low = (time lt top) & (v(ok_tied) lt 0.5 * v(vin_tied))
let bias_ok_vin = vecmax(v(vin_tied) * low)
let falling = (time gt top) & (v(ok_tied) lt 0.5 * v(vin_tied))
let fall_time = vecmin(time * falling + stop * (1 - falling))
let after_top = (time gt top) & (time lt fall_time)
let bias_ok_fall_vin = vecmin(v(vin_tied) * after_top + 10 * (1 - after_top))
let bias_ok_hysteresis_mv = 1000 * (bias_ok_vin - bias_ok_fall_vin)
print bias_ok_vin bias_ok_fall_vin bias_ok_hysteresis_mv
.endc

.end
