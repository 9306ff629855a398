rppd thermal noise against 4kTR
.param vdd=1.2 ibias=10u

vin vin 0 {vdd}

* 10 squares of 2 um rppd, about 2.6 kohm, biased like a divider unit
xr out 0 0 rppd w=2e-6 l=20e-6 b=0
ibias 0 out dc {ibias} ac 1

* corner temperature as a node voltage
btemp temp 0 v=temper

.control
save v(out) v(temp) onoise_spectrum onoise_total
op
let rppd_r_ohm = v(out) / @ibias[dc]
let kelvin = v(temp) + 273.15
print rppd_r_ohm

* one point a decade, so index 5 is 1 mhz
noise v(out) ibias dec 1 10 10meg
setplot noise1
let density = onoise_spectrum[5]
let rppd_vn_nv = density * 1e9
let rppd_vn_10hz_nv = onoise_spectrum[0] * 1e9
print rppd_vn_10hz_nv
let rppd_noise_ratio = density^2 / (4 * 1.380649e-23 * op1.kelvin * op1.rppd_r_ohm)
print rppd_vn_nv rppd_noise_ratio
.endc

.end
