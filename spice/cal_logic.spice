.subckt cal_logic vin vss clk en bias_ok cmp cal start cmp_clk t0 t1 t2 t3 t4 ready

* inputs to logic levels
* one threshold at mid-supply leaves no unknown band, since an x on clk would count as an extra edge in the fsm
ainputs [%vd(clk vss) %vd(en vss) %vd(bias_ok vss) %vd(cmp vss)] [clk_d en_d bias_ok_d cmp_d] cal_logic_in

* calibration fsm under icarus
* the deck defines model cal_logic_fsm, because signoff turns $ROOT into a link to the compiled image only there
* the first node of each bracket is the top bit of the wrapper's vector
afsm [clk_d en_d bias_ok_d cmp_d] [cal_d start_d cmp_clk_d t0_d t1_d t2_d t3_d t4_d ready_d] cal_logic_fsm

* outputs to supply levels, each feeding a standard-cell buffer
aoutputs [cal_d start_d cmp_clk_d t0_d t1_d t2_d t3_d t4_d ready_d]
+ [%vd(cal vss) %vd(start vss) %vd(cmp_clk vss) %vd(t0 vss) %vd(t1 vss) %vd(t2 vss) %vd(t3 vss) %vd(t4 vss) %vd(ready vss)]
+ cal_logic_out

.model cal_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model cal_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n input_load=1e-15
.ends cal_logic
