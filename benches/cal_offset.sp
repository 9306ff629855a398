calibration of a deliberate input offset, and the offset left after trim
.param offset=4m
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/cal_logic.spice
.model cal_logic_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm_cosim.vvp"] delay=1n

* supply, reference, enable and clock
vin vin 0 PWL(0 0 5u {vdd})
vref ref_source 0 0.5
rref ref_source ref 10k
ven en_source 0 PWL(0 0 8u 0 8.01u {vdd})
ren en_source en 1k
vclk clk_source 0 PULSE(0 {vdd} 0 10n 10n 240n 500n)
rclk clk_source clk 1k
xbuf_en en_b en vin 0 sg13g2_buf_1
xbuf_clk clk_b clk vin 0 sg13g2_buf_1

* the offset sits between the two amplifier inputs, and 0.5 mV more is added after calibration to read the gain
vos fb ref PWL(0 {offset} 50u {offset} 51u {offset + 0.5m})

* the calibration loop as in the regulator, with stage 2 as the load
xbias vin 0 en_b ref pb nb bias_ok bias
xcore vin 0 pb ref fb out1 mir tail well_ref well_fb ea_core
xdac vin 0 nb t0 t1 t2 t3 t4 mir out1 trim_dac
xcmp vin 0 cmp_clk out1 mir cmp comparator
xbuf_cal cal cal_d vin 0 sg13g2_buf_1
xstage2 vin 0 pb out1 out2 cal ea_stage2
xlogic vin 0 clk_b en_b bias_ok cmp cal_d start_d cmp_clk_d t0_d t1_d t2_d t3_d t4_d ready cal_logic
xbuf_cmpclk cmp_clk cmp_clk_d vin 0 sg13g2_buf_1
xbuf_t0 t0 t0_d vin 0 sg13g2_buf_1
xbuf_t1 t1 t1_d vin 0 sg13g2_buf_1
xbuf_t2 t2 t2_d vin 0 sg13g2_buf_1
xbuf_t3 t3 t3_d vin 0 sg13g2_buf_1
xbuf_t4 t4 t4_d vin 0 sg13g2_buf_1

.control
set num_threads=1
option reltol=1e-3
save v(out1) v(mir) v(vin) v(t0) v(t1) v(t2) v(t3) v(t4) v(cal)
tran 10n 58u 0 100n

let imbalance = v(out1) - v(mir)
meas tran imbalance_before avg imbalance from=46u to=50u
meas tran imbalance_after avg imbalance from=54u to=58u
let stage_gain = (imbalance_after - imbalance_before) / 0.5m
let offset_left = -imbalance_before / stage_gain * 1000
echo "stage1_gain = $&stage_gain"
echo "offset_left_mv = $&offset_left"

* one trim step, read from the last trial bit of the search: t0 first rises when that trial is set,
* and out1 has settled 450 ns later, before the strobe
meas tran lsb_set when v(t0)=0.55 rise=1
let before_lsb = lsb_set - 20n
let after_lsb = lsb_set + 450n
meas tran imbalance_lsb_before find imbalance at=$&before_lsb
meas tran imbalance_lsb_after find imbalance at=$&after_lsb
let step_imbalance = abs(imbalance_lsb_after - imbalance_lsb_before)
let step_mv = step_imbalance / abs(stage_gain) * 1000
echo "trim_step_mv = $&step_mv"
let offset_left_lsb = abs(imbalance_before) / step_imbalance
echo "offset_left_lsb = $&offset_left_lsb"

meas tran vin_final avg v(vin) from=54u to=58u
meas tran code_b0 avg v(t0) from=54u to=58u
meas tran code_b1 avg v(t1) from=54u to=58u
meas tran code_b2 avg v(t2) from=54u to=58u
meas tran code_b3 avg v(t3) from=54u to=58u
meas tran code_b4 avg v(t4) from=54u to=58u
let half = vin_final / 2
let code = (code_b0 gt half) + 2 * (code_b1 gt half) + 4 * (code_b2 gt half) + 8 * (code_b3 gt half) + 16 * (code_b4 gt half)
echo "trim_code = $&code"
.endc
.end
