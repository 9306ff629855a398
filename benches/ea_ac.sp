stage-1 gain, transconductance, pole and noise, loaded by its neighbours, with and without the body drive
.param code=16
.include $ROOT/spice/ldo.spice

* the same pair with each body on its own source
.subckt ea_core_source_tied vin vss pb in_ref in_fb out1 mir tail source_ref source_fb gain_on
xtail tail pb vin vin sg13_lv_pmos w=12u l=2u ng=6 ; as in ea_core
xm1r mir in_ref tail tail sg13_lv_pmos w=100u l=3u ng=10 ; as in ea_core
xm2r xr in_ref source_ref source_ref sg13_lv_pmos w=80u l=1u ng=8 ; as in ea_core
xm3r mir in_ref xr xr sg13_lv_pmos w=80u l=1u ng=8 ; as in ea_core
xrr tail source_ref vss rppd w=2e-6 l=770e-6 b=0 ; as in ea_core
xm1f out1 in_fb tail tail sg13_lv_pmos w=100u l=3u ng=10 ; as in ea_core
xm2f xf in_fb source_fb source_fb sg13_lv_pmos w=80u l=1u ng=8 ; as in ea_core
xm3f out1 in_fb xf xf sg13_lv_pmos w=80u l=1u ng=8 ; as in ea_core
xrf tail source_fb vss rppd w=2e-6 l=770e-6 b=0 ; as in ea_core
xmd mir mir vss vss sg13_lv_nmos w=8u l=2u ng=2 ; as in ea_core
xmo out1 mir vss vss sg13_lv_nmos w=8u l=2u ng=2 ; as in ea_core
xrg out1 gain_mid vss rhigh w=2e-6 l=147e-6 b=0 ; as in ea_core
xgain_switch gain_mid gain_on mir vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as in ea_core
.ends ea_core_source_tied

vin vin 0 {vdd}
vref ref_source 0 0.5
rref ref_source ref 10k
ven en_source 0 {vdd}
ren en_source en 1k
xbuf_en en_b en vin 0 sg13g2_buf_1
xbias vin 0 en_b ref pb nb bias_ok bias

* feedback inputs through the divider's 10 kohm
vfb fb_source 0 dc 0.5 ac 1
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*floor(code/16)}

* regulating amplifier, gain resistor in
rfb fb_source fb 10.3k
vsupply vin vin_core 0
xcore vin_core 0 pb ref fb out1 mir tail well_ref well_fb vin ea_core
xdac vin 0 nb t0 t1 t2 t3 t4 mir out1 0 trim_dac
xcmp vin 0 0 out1 mir cmp comparator
xstage2 vin 0 pb out1 out2 0 mir ea_stage2
iinject 0 out1 dc 0 ac 0

* calibrating amplifier, gain resistor out and lag network held
vcal_source cal_source 0 {vdd}
rcal cal_source cal_in 1k
xbuf_cal cal cal_in vin 0 sg13g2_buf_1
xgain_inv gain_on_cal cal vin 0 sg13g2_inv_1
rfb_cal fb_source fb_cal 10.3k
xcore_cal vin 0 pb ref fb_cal out1_cal mir_cal tail_cal well_ref_cal well_fb_cal gain_on_cal ea_core
xdac_cal vin 0 nb t0 t1 t2 t3 t4 mir_cal out1_cal cal trim_dac
xcmp_cal vin 0 0 out1_cal mir_cal cmp_cal comparator
xstage2_cal vin 0 pb out1_cal out2_cal cal mir_cal ea_stage2

* regulating amplifier with the bodies on their sources
rfb_tied fb_source fb_tied 10.3k
vsupply_tied vin vin_tied 0
xcore_tied vin_tied 0 pb ref fb_tied out1_tied mir_tied tail_tied source_ref_tied source_fb_tied vin ea_core_source_tied
xdac_tied vin 0 nb t0 t1 t2 t3 t4 mir_tied out1_tied 0 trim_dac
xcmp_tied vin 0 0 out1_tied mir_tied cmp_tied comparator
xstage2_tied vin 0 pb out1_tied out2_tied 0 mir_tied ea_stage2
iinject_tied 0 out1_tied dc 0 ac 0

.control
set num_threads=1
* a shunt of 1e12 ohm at every node lets the operating point converge with the extracted core, whose
* resistor segments and dummies leave the gmin steps singular
option rshunt=1e12
save v(out1) v(fb) v(out1_cal) v(mir_cal) v(fb_cal) v(out1_tied) v(fb_tied) v(vin) v(tail) v(tail_tied)
+ i(vsupply) i(vsupply_tied) inoise_spectrum onoise_spectrum inoise_total onoise_total
op
let tail_ua = i(vsupply) * 1e6
let tail_tied_ua = i(vsupply_tied) * 1e6
let tail_headroom = (v(vin) - v(tail)) * 1000
let tail_headroom_tied = (v(vin) - v(tail_tied)) * 1000
echo "tail_headroom_body_mv = $&tail_headroom"
echo "tail_headroom_tied_mv = $&tail_headroom_tied"
set tail_value = "$&tail_ua"
set tail_tied_value = "$&tail_tied_ua"

* gains from the feedback input
ac dec 50 10 1g
let gain = mag(v(out1))
let gain_fb = mag(v(fb))
let gain_cal = mag(v(out1_cal, mir_cal)) / mag(v(fb_cal))
let gain_tied = mag(v(out1_tied)) / mag(v(fb_tied))
meas ac gain_low find gain at=100
meas ac fb_low find gain_fb at=100
meas ac gain_cal_low find gain_cal at=100
meas ac gain_tied_low find gain_tied at=100
let stage_gain = gain_low / fb_low
let stage_gain_db = 20 * log10(stage_gain)
echo "stage1_gain_db = $&stage_gain_db"
echo "stage1_gain_calibrating = $&gain_cal_low"
set stage_gain_value = $&stage_gain
set gain_tied_value = $&gain_tied_low
let corner_level = gain_low / sqrt(2)
meas ac stage1_pole_hz when gain=corner_level fall=1

* load-node impedance, then transconductance per microamp of one side
alter vfb acmag=0
alter iinject acmag=1
alter iinject_tied acmag=1
ac dec 50 10 1g
let impedance = mag(v(out1))
let impedance_tied = mag(v(out1_tied))
meas ac impedance_low find impedance at=100
meas ac impedance_tied_low find impedance_tied at=100
let impedance_kohm = impedance_low / 1000
echo "out1_kohm = $&impedance_kohm"
let gm_eff = $stage_gain_value / impedance_low * 1000
let gm_tied = $gain_tied_value / impedance_tied_low * 1000
echo "gm_eff_ms = $&gm_eff"
let gm_per_ua_body = gm_eff * 1000 / ($tail_value / 2)
let gm_per_ua_tied = gm_tied * 1000 / ($tail_tied_value / 2)
echo "gm_per_ua_body = $&gm_per_ua_body"
echo "gm_per_ua_tied = $&gm_per_ua_tied"
let body_gm_ratio = gm_per_ua_body / gm_per_ua_tied
echo "body_gm_ratio = $&body_gm_ratio"

* input-referred noise, 10 hz to 100 khz, including the two 10 kohm sources
alter iinject acmag=0
alter iinject_tied acmag=0
noise v(out1) vfb dec 20 10 100k
let noise_body = inoise_total * 1e6
echo "noise_body_uvrms = $&noise_body"
set noise_body_value = "$&noise_body"
noise v(out1_tied) vfb dec 20 10 100k
let noise_tied = inoise_total * 1e6
echo "noise_tied_uvrms = $&noise_tied"
let body_noise_ratio = $noise_body_value / noise_tied
echo "body_noise_ratio = $&body_noise_ratio"
.endc
.end
