.subckt ea_stage2 vin vss pb in out cal

* four bias units, 20 uA
xload out pb vin vin sg13_lv_pmos w=8u l=2u ng=4

* w=24u l=2u runs at the mirror's current density at 20 uA, so in rests near mir
xamp out in vss vss sg13_lv_nmos w=24u l=2u ng=3

* lag doublet on the stage-1 output
* 26 kohm cuts the high-frequency gain about three times, 13 pF puts the zero near 470 kHz
xrlag in lag vss rppd w=2e-6 l=200e-6 b=0
xclag held vss cap_cmim w=93e-6 l=93e-6

* lag switch
* the switch opens the lag network during calibration, so out1 settles in tens of ns between trial bits
* instead of a microsecond, and the capacitor holds its voltage for the release
xlagsw lag calb held vss sg13_lv_nmos w=10u l=0.13u ng=2
xinvn calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp calb cal vin vin sg13_lv_pmos w=1u l=0.13u
.ends ea_stage2
