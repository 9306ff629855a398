cal_logic smoke bench
.param vdd=1.2
.param code=21
.param arrival=30u

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/cal_logic.spice
.model cal_logic_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm_cosim.vvp"] delay=1n

vvin vin 0 {vdd}

* clock, enable and bias_ok through a source resistance and a buffer
vclock clock_source 0 pulse(0 {vdd} 250n 5n 5n 245n 500n)
rclock clock_source clock_input 1k
xclock clk clock_input vin 0 sg13g2_buf_1
venable enable_source 0 pwl(0 0 1u 0 1.005u {vdd})
renable enable_source enable_input 1k
xenable en enable_input vin 0 sg13g2_buf_1
vbias bias_source 0 pwl(0 0 2u 0 2.005u {vdd})
rbias bias_source bias_input 1k
xbias bias_ok bias_input vin 0 sg13g2_buf_1

* comparator stand-in
* during cal it reads 1 when the trim code is above the hidden code, and in release it reads 1 until the ramp arrives
bcomparator comparator_source 0 v = {vdd} * ((v(cal_buffered) > {vdd/2}) ?
+ ((v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4)) > {(code + 0.5) * vdd} ? 1 : 0) :
+ (time < {arrival} ? 1 : 0))
rcomparator comparator_source comparator_input 1k
xcomparator cmp comparator_input vin 0 sg13g2_buf_1

xlogic vin 0 clk en bias_ok cmp cal start cmp_clk t0 t1 t2 t3 t4 ready cal_logic

* output buffers as the level above places them
xcal cal_buffered cal vin 0 sg13g2_buf_1
xstart start_buffered start vin 0 sg13g2_buf_1
xstrobe strobe_buffered cmp_clk vin 0 sg13g2_buf_1
xtrim0 t0_buffered t0 vin 0 sg13g2_buf_1
xtrim1 t1_buffered t1 vin 0 sg13g2_buf_1
xtrim2 t2_buffered t2 vin 0 sg13g2_buf_1
xtrim3 t3_buffered t3 vin 0 sg13g2_buf_1
xtrim4 t4_buffered t4 vin 0 sg13g2_buf_1
xready ready_buffered ready vin 0 sg13g2_buf_1

.save v(cal_buffered) v(start_buffered) v(ready_buffered) v(t0_buffered) v(t1_buffered) v(t2_buffered) v(t3_buffered) v(t4_buffered)

.tran 10n 50u

.meas tran cal_time when v(cal_buffered)={vdd/2} fall=1
.meas tran start_time when v(start_buffered)={vdd/2} fall=1
.meas tran ready_time when v(ready_buffered)={vdd/2} rise=1
.meas tran bit0 find v(t0_buffered) at=49u
.meas tran bit1 find v(t1_buffered) at=49u
.meas tran bit2 find v(t2_buffered) at=49u
.meas tran bit3 find v(t3_buffered) at=49u
.meas tran bit4 find v(t4_buffered) at=49u
.meas tran final_code param='(bit0 > vdd/2) + 2*(bit1 > vdd/2) + 4*(bit2 > vdd/2) + 8*(bit3 > vdd/2) + 16*(bit4 > vdd/2)'
.meas tran cal_us param='cal_time * 1e6'
.meas tran ready_us param='ready_time * 1e6'
.meas tran start_end_us param='start_time * 1e6'

.end
