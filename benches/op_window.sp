operating point, headroom and pass-gate window
.param iload=5m esr=20m code=16
.include $ROOT/spice/ldo.spice
.include $ROOT/benches/regulating.inc

vin vin 0 {vdd}
rload vout 0 {0.85/iload}
vsense sense vout 0

* gate floor and ceiling of a buffer copy, from its own bias copy
ven_copy en_copy 0 {vdd}
xbias_copy vin 0 en_copy ref_open pb_copy nb_copy ok_copy bias
vcal_copy cal_copy 0 0
vfloor in_floor 0 0.1
xbuffer_floor vin 0 pb_copy nb_copy in_floor gate_floor cal_copy gate_buffer
xpass_floor vin gate_floor drain_floor pass_device
vdrain_floor drain_floor 0 {vdd-0.28}
vceiling in_ceiling 0 {vdd-0.2}
xbuffer_ceiling vin 0 pb_copy nb_copy in_ceiling gate_ceiling cal_copy gate_buffer
xpass_ceiling vin gate_ceiling drain_ceiling pass_device
vdrain_ceiling drain_ceiling 0 0.85

* open-loop amplifier copies, regulating and calibrating, each at zero and at 0.5 mV of input
rref_open ref_source ref_open 10k
.subckt amplifier_copy vin vss pb nb ref cal t0 t1 t2 t3 t4 out1 mir step=0
rref ref_in ref 10k
vstep fb_source ref_in {step}
rfb fb_source fb 10.3k
xgain_inv gain_on cal vin vss sg13g2_inv_1
xcore vin vss pb ref fb out1 mir tail well_ref well_fb gain_on ea_core
xdac vin vss nb t0 t1 t2 t3 t4 mir out1 cal trim_dac
xcmp vin vss vss out1 mir cmp comparator
xstage2 vin vss pb out1 out2 cal mir ea_stage2
.ends amplifier_copy
vcal_high cal_high_source 0 {vdd}
rcal_high cal_high_source cal_high_in 1k
xbuf_cal_high cal_high cal_high_in vin 0 sg13g2_buf_1
xregulating vin 0 pb_copy nb_copy ref_open 0 t0_d t1_d t2_d t3_d t4_d out1_reg mir_reg amplifier_copy step=0
xregulating_step vin 0 pb_copy nb_copy ref_open 0 t0_d t1_d t2_d t3_d t4_d out1_reg_step mir_reg_step amplifier_copy step=0.5m
xcalibrating vin 0 pb_copy nb_copy ref_open cal_high t0_d t1_d t2_d t3_d t4_d out1_cal mir_cal amplifier_copy step=0
xcalibrating_step vin 0 pb_copy nb_copy ref_open cal_high t0_d t1_d t2_d t3_d t4_d out1_cal_step mir_cal_step amplifier_copy step=0.5m

* pass leakage with the gate at vin
xpass_off vin vin drain_off pass_device
vdrain_off drain_off 0 0.85

* saturation voltage of the out1 mirror device, read on a copy of its size at the same gate voltage,
* because the extracted core renumbers its devices
vprobe_gate probe_gate 0 0.3
vprobe_drain probe_drain 0 0.4
xmirror_probe probe_drain probe_gate 0 0 sg13_lv_nmos w=8u l=2u ng=2

.control
set num_threads=1
* a shunt of 1e12 ohm at every node lets the operating point converge with the extracted core, whose
* resistor segments and dummies leave the gmin steps singular
option rshunt=1e12
op
let tail_headroom = (v(vin) - v(xldo.tail)) * 1000
echo "tail_headroom_mv = $&tail_headroom"
let bias_ref = v(xldo.tail) - v(xldo.well_ref)
let bias_fb = v(xldo.tail) - v(xldo.well_fb)
let forward_bias = bias_ref * 1000
if bias_fb > bias_ref
  let forward_bias = bias_fb * 1000
end
echo "forward_bias_mv = $&forward_bias"
let out2_low = (v(xldo.out2) - 0.1) * 1000
let out2_high = (v(vin) - 0.2 - v(xldo.out2)) * 1000
echo "out2_low_margin_mv = $&out2_low"
echo "out2_high_margin_mv = $&out2_high"
let out1_offset = (v(xldo.out1) - v(xldo.mir)) * 1000
echo "out1_minus_mir_mv = $&out1_offset"
let gain_regulating = abs((v(out1_reg_step) - v(mir_reg_step)) - (v(out1_reg) - v(mir_reg))) / 0.5m
let gain_calibrating = abs((v(out1_cal_step) - v(mir_cal_step)) - (v(out1_cal) - v(mir_cal))) / 0.5m
echo "stage1_gain_regulating = $&gain_regulating"
echo "stage1_gain_calibrating = $&gain_calibrating"
let calibrated_offset = (v(out1_cal) - v(mir_cal)) * 1000
echo "out1_minus_mir_cal_mv = $&calibrated_offset"

* output error from the calibration point, both states referred to the input, times 1/beta
let point_term = abs(out1_offset / gain_regulating - calibrated_offset / gain_calibrating) * 1.7
echo "operating_point_term_mv = $&point_term"
let ref_pin = (0.5 - v(ref)) / 10k * 1e9
echo "ref_pin_na = $&ref_pin"
let mirror_gate = v(xldo.mir)
let mirror_drain = v(xldo.out1)
set mirror_drain_value = $&mirror_drain
alter vprobe_gate dc = $&mirror_gate
op
let mirror_margin = ($mirror_drain_value - @n.xmirror_probe.nsg13_lv_nmos[vdss]) * 1000
echo "mirror_margin_mv = $&mirror_margin"
let floor_current = i(vdrain_floor) * 1000
echo "floor_current_ma = $&floor_current"
let ceiling_current = i(vdrain_ceiling) * 1e6
echo "ceiling_current_ua = $&ceiling_current"
let leak = i(vdrain_off) * 1e6
echo "pass_leak_ua = $&leak"
let gate_v = v(xldo.gate)
echo "gate_v = $&gate_v"
.endc
.end
