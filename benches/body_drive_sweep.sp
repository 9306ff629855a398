gm per microampere of one input side against the tail current, with and without the body drive
.param code=16
.include $ROOT/spice/ldo.spice

* the same pair with each body on its own source
.subckt ea_core_source_tied vin vss pb in_ref in_fb out1 mir tail source_ref source_fb gain_on
xtail tail pb vin vin sg13_lv_pmos w=12u l=2u ng=6
xm1r mir in_ref tail tail sg13_lv_pmos w=100u l=3u ng=10
xm2r xr in_ref source_ref source_ref sg13_lv_pmos w=80u l=1u ng=8
xm3r mir in_ref xr xr sg13_lv_pmos w=80u l=1u ng=8
xrr tail source_ref vss rppd w=2e-6 l=770e-6 b=0
xm1f out1 in_fb tail tail sg13_lv_pmos w=100u l=3u ng=10
xm2f xf in_fb source_fb source_fb sg13_lv_pmos w=80u l=1u ng=8
xm3f out1 in_fb xf xf sg13_lv_pmos w=80u l=1u ng=8
xrf tail source_fb vss rppd w=2e-6 l=770e-6 b=0
xmd mir mir vss vss sg13_lv_nmos w=8u l=2u ng=2
xmo out1 mir vss vss sg13_lv_nmos w=8u l=2u ng=2
xrg out1 gain_mid vss rhigh w=2e-6 l=147e-6 b=0
xgain_switch gain_mid gain_on mir vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends ea_core_source_tied

vin vin 0 {vdd}
vref ref_source 0 0.5
rref ref_source ref 10k
ven en_source 0 {vdd}
ren en_source en 1k
xbuf_en en_b en vin 0 sg13g2_buf_1
xbias vin 0 en_b ref pb nb bias_ok bias

* tail gate swept, the rest biased as in regulation
vpb pb_swept 0 {vdd - 0.5}
vfb fb_source 0 dc 0.5 ac 1
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}

* body drive
rfb fb_source fb 10.3k
vsupply vin vin_core 0
xcore vin_core 0 pb_swept ref fb out1 mir tail well_ref well_fb vin ea_core
xdac vin 0 nb t0 t1 t2 t3 t4 mir out1 0 trim_dac
xstage2 vin 0 pb out1 out2 0 mir ea_stage2
iinject 0 out1 dc 0 ac 0

* bodies on sources
rfb_tied fb_source fb_tied 10.3k
vsupply_tied vin vin_tied 0
xcore_tied vin_tied 0 pb_swept ref fb_tied out1_tied mir_tied tail_tied source_ref_tied source_fb_tied vin ea_core_source_tied
xdac_tied vin 0 nb t0 t1 t2 t3 t4 mir_tied out1_tied 0 trim_dac
xstage2_tied vin 0 pb out1_tied out2_tied 0 mir_tied ea_stage2
iinject_tied 0 out1_tied dc 0 ac 0

.control
set num_threads=1
* a shunt of 1e12 ohm at every node lets the operating point converge with the extracted core
option rshunt=1e12
op
let supply_now = v(vin)
set supply_text = "$&supply_now"
setplot const
let points = 9
let index = 0
while index < points
  let overdrive = 0.50 + 0.03 * index
  let gate = $supply_text - overdrive
  alter vpb dc = $&gate
  op
  let tail_now = i(vsupply) * 1e6
  let tail_tied_now = i(vsupply_tied) * 1e6
  set tail_value = "$&tail_now"
  set tail_tied_value = "$&tail_tied_now"

  * gain from the feedback input, then the load-node impedance
  alter vfb acmag=1
  alter iinject acmag=0
  alter iinject_tied acmag=0
  ac lin 1 100 100
  let gain_value = mag(v(out1)) / mag(v(fb))
  let gain_tied_value = mag(v(out1_tied)) / mag(v(fb_tied))
  set gain_body_text = "$&gain_value"
  set gain_tied_text = "$&gain_tied_value"
  alter vfb acmag=0
  alter iinject acmag=1
  alter iinject_tied acmag=1
  ac lin 1 100 100
  let gm_now = $gain_body_text / mag(v(out1))
  let gm_tied_now = $gain_tied_text / mag(v(out1_tied))
  set gm_value = "$&gm_now"
  set gm_tied_value = "$&gm_tied_now"
  setplot const
  let gm_point = $gm_value * 1e6 / ($tail_value / 2)
  let gm_tied_point = $gm_tied_value * 1e6 / ($tail_tied_value / 2)
  echo "sweep $tail_value $&gm_point $tail_tied_value $&gm_tied_point"
  let index = index + 1
end
echo "points = $&points"
.endc
.end
