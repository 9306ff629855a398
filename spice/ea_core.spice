.subckt ea_core vin vss pb in_ref in_fb out1 mir tail well_ref well_fb gain_on

* tail source
xtail tail pb vin vin sg13_lv_pmos w=12u l=2u ng=6 ; six bias units for 30 uA, l=2u keeps the bias copy exact

* reference-side composite, in its own n-well (well_ref)
xm1r mir in_ref tail well_ref sg13_lv_pmos w=100u l=3u ng=10 ; 300 um2 against flicker noise, w/l 33 for 120 mV of tail headroom at ss_cold
xm2r xr in_ref well_ref well_ref sg13_lv_pmos w=80u l=1u ng=8 ; 10 um fingers, wide enough to carry the self-cascode current at a vsg below m1's
xm3r mir in_ref xr well_ref sg13_lv_pmos w=80u l=1u ng=8 ; matches xm2r
xrr tail well_ref vss rppd w=2e-6 l=770e-6 b=0 ; 100 kohm sets about 70 to 130 mV of forward bias over the corners

* feedback-side composite, in its own n-well (well_fb)
xm1f out1 in_fb tail well_fb sg13_lv_pmos w=100u l=3u ng=10 ; matches xm1r
xm2f xf in_fb well_fb well_fb sg13_lv_pmos w=80u l=1u ng=8 ; matches xm2r
xm3f out1 in_fb xf well_fb sg13_lv_pmos w=80u l=1u ng=8 ; matches xm3r
xrf tail well_fb vss rppd w=2e-6 l=770e-6 b=0 ; matches xrr

* mirror load
xmd mir mir vss vss sg13_lv_nmos w=8u l=2u ng=2 ; w/l 4 runs it deep enough in inversion for a calibration gain above 30
xmo out1 mir vss vss sg13_lv_nmos w=8u l=2u ng=2 ; matches xmd

* gain setting
* the switch opens the resistor while gain_on is low, so calibration reads the load nodes' own gain
xrg out1 gain_mid vss rhigh w=2e-6 l=147e-6 b=0 ; 100 kohm holds the stage-1 gain near 10 in the loop
xgain_switch gain_mid gain_on mir vss sg13_lv_nmos w=2u l=0.13u ng=1 ; about a kilohm at most, beside 100 kohm
.ends ea_core
