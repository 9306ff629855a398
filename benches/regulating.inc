* regulating ldo with the trim code held, calibration off
vref ref_source 0 0.5
rref ref_source ref 10k
ven en_source 0 {vdd}
ren en_source en 1k
vclk clk_source 0 0
rclk clk_source clk 1k
vcal cal_d 0 0
vstart start_d 0 0
vcmpclk cmp_clk_d 0 0
vt0 t0_d 0 {vdd*(code-2*floor(code/2))}
vt1 t1_d 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2_d 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3_d 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4_d 0 {vdd*floor(code/16)}
xldo vin 0 ref vout sense en clk cal_d start_d cmp_clk_d t0_d t1_d t2_d t3_d t4_d en_b clk_b bias_ok cmp ldo_analog

* external capacitor
resr vout cap_top {esr}
lesl cap_top cap_mid 1n
cload cap_mid 0 1u
