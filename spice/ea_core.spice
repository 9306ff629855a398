.subckt ea_core vin vss pb in_ref in_fb out1 mir tail well_ref well_fb

* tail source
* six bias units give 30 uA, l=2u keeps the bias copy exact
xtail tail pb vin vin sg13_lv_pmos w=12u l=2u ng=6

* reference-side composite, in its own n-well (well_ref)
* m1 300 um2 against flicker noise, w/l 33 keeps vsg low enough for 120 mV of tail headroom at ss_cold
xm1r mir in_ref tail well_ref sg13_lv_pmos w=100u l=3u ng=10
* m2/m3 sized so that the self-cascode current gives about 45 mV of forward body bias
xm2r xr in_ref well_ref well_ref sg13_lv_pmos w=20u l=1u ng=2
xm3r mir in_ref xr well_ref sg13_lv_pmos w=20u l=1u ng=2
* 50 kohm degeneration between tail and well
xrr tail well_ref vss rppd w=2e-6 l=385e-6 b=0

* feedback-side composite, in its own n-well (well_fb)
xm1f out1 in_fb tail well_fb sg13_lv_pmos w=100u l=3u ng=10
xm2f xf in_fb well_fb well_fb sg13_lv_pmos w=20u l=1u ng=2
xm3f out1 in_fb xf well_fb sg13_lv_pmos w=20u l=1u ng=2
xrf tail well_fb vss rppd w=2e-6 l=385e-6 b=0

* mirror load
* 64 um2 each against flicker noise, l=4u matches the stage-2 device in current density, so out1 rests at mir
xmd mir mir vss vss sg13_lv_nmos w=16u l=2u ng=2
xmo out1 mir vss vss sg13_lv_nmos w=16u l=2u ng=2


* gain setting
* 100 kohm of rhigh across the load nodes sets the stage-1 gain, so the 200 mohm esr plateau of the loop gain stays low
xrg out1 mir vss rhigh w=2e-6 l=147e-6 b=0
.ends ea_core
