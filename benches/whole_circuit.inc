* the regulator with its calibration logic, load and external capacitor
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/cal_logic.spice
.model cal_logic_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm_cosim.vvp"] delay=1n

vref ref_source 0 0.5
rref ref_source ref 10k
* the reference pin's pad and wiring
cref_pin ref 0 1p
ren en_source en 1k
vclk clk_source 0 PULSE(0 {vdd} 0 10n 10n 240n 500n)
rclk clk_source clk 1k

xldo vin 0 ref vout vout en clk cal_d start_d cmp_clk_d t0_d t1_d t2_d t3_d t4_d
+ en_b clk_b bias_ok cmp ldo_analog
xlogic vin 0 clk_b en_b bias_ok cmp cal_d start_d cmp_clk_d t0_d t1_d t2_d t3_d t4_d ready cal_logic

vload_sense vout load 0
rload load 0 {0.85/iload}
resr vout cap_top {esr}
lesl cap_top cap_mid 1n
cload cap_mid 0 1u
