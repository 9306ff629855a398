.subckt ea_stage2 vin vss pb in out

* four bias units, 20 uA
xload out pb vin vin sg13_lv_pmos w=8u l=2u ng=4

* w=24u l=4u runs at the mirror's current density at 20 uA, so in rests near mir
xamp out in vss vss sg13_lv_nmos w=24u l=2u ng=3

* lag doublet on the stage-1 output
* 27 kohm cuts the high-frequency gain about three times, 13 pF puts the zero near 450 kHz
xrlag in lag vss rppd w=2e-6 l=210e-6 b=0
xclag lag vss cap_cmim w=93e-6 l=93e-6
.ends ea_stage2
