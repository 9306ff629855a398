current-limit loop gain by tian's method, output held below regulation
.param vhold=0 code=16
.include $ROOT/spice/ldo.spice

vin vin 0 {vdd}
vref ref_source 0 0.5
rref ref_source ref 10k
ven en_source 0 {vdd}
ren en_source en 1k
xbuf_en en_b en vin 0 sg13g2_buf_1

* feedback input as the divider would give it, through its 10 kohm
vfb fb_source 0 {vhold*10/17}
rfb fb_source fb 10.3k

* the blocks around the limit loop, each loaded as in the regulator
xbias vin 0 en_b ref pb nb bias_ok bias
xcore vin 0 pb ref fb out1 mir tail well_ref well_fb vin ea_core
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*floor(code/16)}
xdac vin 0 nb t0 t1 t2 t3 t4 mir out1 0 trim_dac
xcmp vin 0 0 out1 mir cmp comparator
xstage2 vin 0 pb out1 out2 0 mir ea_stage2
xbuffer vin 0 pb nb out2 gate 0 gate_buffer
xpass vin gate vout pass_device
vhold vout 0 {vhold}

* probe between the buffer output and the replica gate
xlimit vin 0 nb gate_probe gate limiting current_limit
vprobe gate_probe gate dc 0 ac 1
iprobe 0 gate_probe dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let limit_current = i(vhold) * 1000
echo "limit_ma = $&limit_current"
ac dec 100 1 1g
wrdata stability_v.txt v(gate_probe) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 1 1g
wrdata stability_i.txt v(gate_probe) i(vprobe)
.endc
.end
