.subckt ldo_analog vin vss ref vout sense en clk cal_d start_d cmp_clk_d t0_d t1_d t2_d t3_d t4_d
+ en_b clk_b bias_ok cmp

* digital inputs
xbuf_en en_b en vin vss sg13g2_buf_1
xbuf_clk clk_b clk vin vss sg13g2_buf_1
xbuf_cal cal cal_d vin vss sg13g2_buf_1
xbuf_start start start_d vin vss sg13g2_buf_1
xbuf_cmpclk cmp_clk cmp_clk_d vin vss sg13g2_buf_1
xbuf_t0 t0 t0_d vin vss sg13g2_buf_1
xbuf_t1 t1 t1_d vin vss sg13g2_buf_1
xbuf_t2 t2 t2_d vin vss sg13g2_buf_1
xbuf_t3 t3 t3_d vin vss sg13g2_buf_1
xbuf_t4 t4 t4_d vin vss sg13g2_buf_1

* bias and input selection
xbias vin vss en_b ref pb nb bias_ok bias
xsel vin vss cal ref tap fb fb_select

* error amplifier
xgain_inv gain_on cal vin vss sg13g2_inv_1
xcore vin vss pb ref fb out1 mir tail well_ref well_fb gain_on ea_core
xdac vin vss nb t0 t1 t2 t3 t4 mir out1 cal trim_dac
xcmp vin vss cmp_clk out1 mir cmp comparator
xstage2 vin vss pb out1 out2 cal mir ea_stage2
xbuffer vin vss pb nb out2 gate cal gate_buffer
* the limit's flag drives nothing now, and stays as the margin that the start benches watch
xlimit vin vss nb gate gate limiting current_limit

* soft start on the reference side of the first stage, tracking the tap while the limit holds the output
xsoft vin vss pb clk_b cal ref tap tail mir out1 ramp soft_start

* output
xpass vin gate vout pass_device
* the divider senses at its own pin, so the load point closes the loop
xdiv sense tap vss divider
xbleed vin vout vss start ramp bleeder

* well parasitics the mos model lacks
* one kit vertical pnp per driven well, emitter on the tail, base on the well, collector on the substrate.
* the emitter area is the p+ source area of one side's m1 as drawn (22 um2), and the collector area is
* that side's two drawn wells of 40.6 um by 14.6 um, so the pnp's base-collector junction also stands for
* the well-to-substrate diode.
xpnp_ref vss well_ref tail pnpMPA a=22p p=120u ac=1186p pc=221u
xpnp_fb vss well_fb tail pnpMPA a=22p p=120u ac=1186p pc=221u

* estimated wire loads
* ea_core's own wiring comes from its extraction, and out1 and mir keep only the routes from its ports
* to stage 2, the trim dac, the comparator and the soft start
xw_out1 out1 vss cparasitic c=10f
xw_mir mir vss cparasitic c=10f
xw_out2 out2 vss cparasitic c=10f
xw_gate gate vss cparasitic c=100f
xw_fb fb vss cparasitic c=10f
xw_vout vout vss cparasitic c=200f
.ends ldo_analog
