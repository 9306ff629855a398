operating point, headroom and pass-gate window
.param iload=5m esr=20m code=16
.include $ROOT/spice/ldo.spice
.include $ROOT/benches/regulating.inc

vin vin 0 {vdd}
rload vout 0 {0.85/iload}
vsense sense vout 0

* gate floor and ceiling of a buffer copy, from its own bias copy
ven_copy en_copy 0 {vdd}
xbias_copy vin 0 en_copy ref pb_copy nb_copy ok_copy bias
vcal_copy cal_copy 0 0
vfloor in_floor 0 0.1
xbuffer_floor vin 0 pb_copy nb_copy in_floor gate_floor cal_copy gate_buffer
xpass_floor vin gate_floor drain_floor pass_device
vdrain_floor drain_floor 0 {vdd-0.28}
vceiling in_ceiling 0 {vdd-0.2}
xbuffer_ceiling vin 0 pb_copy nb_copy in_ceiling gate_ceiling cal_copy gate_buffer
xpass_ceiling vin gate_ceiling drain_ceiling pass_device
vdrain_ceiling drain_ceiling 0 0.85

* pass leakage with the gate at vin
xpass_off vin vin drain_off pass_device
vdrain_off drain_off 0 0.85

.control
set num_threads=1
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
let mirror_margin = (v(xldo.out1) - @n.xldo.xcore.xmo.nsg13_lv_nmos[vdss]) * 1000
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
