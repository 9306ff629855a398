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

* the offset sits between the two amplifier inputs, and 0.5 mV more is added after calibration to read the gain.
* the lag network settles that step within about 10 us at tt, so the reading starts 14 us after it.
vos fb ref PWL(0 {offset} 34u {offset} 34.01u {offset + 0.5m})

* the calibration loop as in the regulator, with stage 2 as the load
xbias vin 0 en_b ref pb nb bias_ok bias
xgain_inv gain_on cal vin 0 sg13g2_inv_1
xcore vin 0 pb ref fb out1 mir tail well_ref well_fb gain_on ea_core
xdac vin 0 nb t0 t1 t2 t3 t4 mir out1 cal trim_dac
xcmp vin 0 cmp_clk out1 mir cmp comparator
xbuf_cal cal cal_d vin 0 sg13g2_buf_1
xstage2 vin 0 pb out1 out2 cal mir ea_stage2
xlogic vin 0 clk_b en_b bias_ok cmp cal_d start_d cmp_clk_d t0_d t1_d t2_d t3_d t4_d ready cal_logic
xbuf_cmpclk cmp_clk cmp_clk_d vin 0 sg13g2_buf_1
xbuf_t0 t0 t0_d vin 0 sg13g2_buf_1
xbuf_t1 t1 t1_d vin 0 sg13g2_buf_1
xbuf_t2 t2 t2_d vin 0 sg13g2_buf_1
xbuf_t3 t3 t3_d vin 0 sg13g2_buf_1
xbuf_t4 t4 t4_d vin 0 sg13g2_buf_1

* open-loop copy for the gains and the trim step
* it steps its input, its lowest trim bit and its gain state in turn, from 12 us on.
* its lag network stays open, which leaves the dc gains as they are and settles each step within a microsecond.
xbias_copy vin 0 en_b ref pb_copy nb_copy ok_copy bias
vos_copy fb_copy ref PWL(0 0 20u 0 20.01u 0.5m 28u 0.5m 28.01u 0 44u 0 44.01u 0.5m)
vcal_copy cal_copy_source 0 PWL(0 0 36u 0 36.01u {vdd})
rcal_copy cal_copy_source cal_copy_in 1k
xbuf_cal_copy cal_copy cal_copy_in vin 0 sg13g2_buf_1
xgain_inv_copy gain_on_copy cal_copy vin 0 sg13g2_inv_1
vlow_copy low_copy_source 0 PWL(0 0 28u 0 28.01u {vdd} 36u {vdd} 36.01u 0)
rlow_copy low_copy_source low_copy_in 1k
xbuf_low_copy t0_copy low_copy_in vin 0 sg13g2_buf_1
xcore_copy vin 0 pb_copy ref fb_copy out1_copy mir_copy tail_copy well_ref_copy well_fb_copy gain_on_copy ea_core
xdac_copy vin 0 nb_copy t0_copy 0 0 0 vin mir_copy out1_copy 0 trim_dac
xcmp_copy vin 0 0 out1_copy mir_copy cmp_copy comparator
xstage2_copy vin 0 pb_copy out1_copy out2_copy vin mir_copy ea_stage2

.control
set num_threads=1

* with a code model present, xspice lowers the truncation-error tolerance of the whole circuit from 7 to 1.
* the analog default gives the same code and offset left here in a quarter of the time.
set xtrtol=7
option reltol=1e-3
save v(out1) v(mir) v(vin) v(t0) v(t1) v(t2) v(t3) v(t4) v(cal) v(cmp_clk) v(out1_copy) v(mir_copy)
tran 10n 52u 0 100n

* copy gains and trim step
let copy_imbalance = v(out1_copy) - v(mir_copy)
meas tran copy_base avg copy_imbalance from=18u to=20u
meas tran copy_stepped avg copy_imbalance from=26u to=28u
meas tran copy_trimmed avg copy_imbalance from=34u to=36u
meas tran copy_cal_base avg copy_imbalance from=42u to=44u
meas tran copy_cal_stepped avg copy_imbalance from=50u to=52u
let gain_regulating = abs(copy_stepped - copy_base) / 0.5m
let gain_calibrating = abs(copy_cal_stepped - copy_cal_base) / 0.5m
echo "stage1_gain_regulating = $&gain_regulating"
echo "stage1_gain_calibrating = $&gain_calibrating"
let step_mv = abs(copy_trimmed - copy_base) / gain_regulating * 1000
echo "trim_step_mv = $&step_mv"

* offset before trim, read at mid-scale just before the first strobe
let imbalance = v(out1) - v(mir)
meas tran first_strobe when v(cmp_clk)=0.55 rise=1
let drawn_from = first_strobe - 300n
let drawn_to = first_strobe - 20n
meas tran imbalance_drawn avg imbalance from=$&drawn_from to=$&drawn_to
let drawn_mv = imbalance_drawn / gain_calibrating * 1000
echo "drawn_offset_mv = $&drawn_mv"

* offset left after trim, read in the regulating state
meas tran imbalance_before avg imbalance from=30u to=34u
meas tran imbalance_after avg imbalance from=48u to=52u
let stage_gain = (imbalance_after - imbalance_before) / 0.5m
let offset_left = -imbalance_before / stage_gain * 1000
echo "stage1_gain = $&stage_gain"
echo "offset_left_mv = $&offset_left"
let offset_left_lsb = abs(offset_left) / step_mv
echo "offset_left_lsb = $&offset_left_lsb"
let residual_ratio = abs(offset_left) / (step_mv + 0.2)
echo "residual_ratio = $&residual_ratio"

meas tran vin_final avg v(vin) from=48u to=52u
meas tran code_b0 avg v(t0) from=48u to=52u
meas tran code_b1 avg v(t1) from=48u to=52u
meas tran code_b2 avg v(t2) from=48u to=52u
meas tran code_b3 avg v(t3) from=48u to=52u
meas tran code_b4 avg v(t4) from=48u to=52u
let half = vin_final / 2
let code = (code_b0 gt half) + 2 * (code_b1 gt half) + 4 * (code_b2 gt half) + 8 * (code_b3 gt half) + 16 * (code_b4 gt half)
echo "trim_code = $&code"
.endc
.end
