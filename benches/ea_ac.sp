stage-1 gain, transconductance and pole, loaded by its neighbours
.param code=16
.include $ROOT/spice/ldo.spice

vin vin 0 {vdd}
vref ref_source 0 0.5
rref ref_source ref 10k
ven en_source 0 {vdd}
ren en_source en 1k
xbuf_en en_b en vin 0 sg13g2_buf_1

* feedback input through the divider's 10 kohm
vfb fb_source 0 dc 0.5 ac 1
rfb fb_source fb 10.3k

xbias vin 0 en_b ref pb nb bias_ok bias
xcore vin 0 pb ref fb out1 mir tail well_ref well_fb ea_core
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*floor(code/16)}
xdac vin 0 nb t0 t1 t2 t3 t4 mir out1 trim_dac
xcmp vin 0 0 out1 mir cmp comparator
xstage2 vin 0 pb out1 out2 0 ea_stage2
iinject 0 out1 dc 0 ac 0

.control
set num_threads=1
op
ac dec 50 10 1g
let gain = mag(v(out1))
let gain_fb = mag(v(fb))
meas ac gain_low find gain at=100
meas ac fb_low find gain_fb at=100
let stage_gain = gain_low / fb_low
let stage_gain_db = 20 * log10(stage_gain)
echo "stage1_gain_db = $&stage_gain_db"
set stage_gain_value = $&stage_gain
let corner_level = gain_low / sqrt(2)
meas ac stage1_pole_hz when gain=corner_level fall=1

alter vfb acmag=0
alter iinject acmag=1
ac dec 50 10 1g
let impedance = mag(v(out1))
meas ac impedance_low find impedance at=100
let impedance_kohm = impedance_low / 1000
echo "out1_kohm = $&impedance_kohm"
let gm_eff = $stage_gain_value / impedance_low * 1000
echo "gm_eff_ms = $&gm_eff"
.endc
.end
