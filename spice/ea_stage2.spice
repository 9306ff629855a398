.subckt ea_stage2 vin vss pb in out cal mir

* load and gain device
xload out pb vin vin sg13_lv_pmos w=8u l=2u ng=4 ; four bias units for 20 uA
xamp out in vss vss sg13_lv_nmos w=10u l=2u ng=2 ; the mirror's length and about its current density, so in rests near mir over the pass-gate range

* lag doublet on the stage-1 output
xrlag in lag vss rppd w=2e-6 l=130e-6 b=0 ; 17 kohm keeps the 200 mohm esr plateau of the loop gain below 0 dB at the esl resonance
xclag held vss cap_cmim w=150e-6 l=150e-6 ; 34 pF puts the zero near 280 kHz, high enough to keep 30 dB of psrr at 100 khz at ss_cold

* calibration holds
* while cal is high the lag network is open, so out1 settles within the two clock cycles of a trial bit,
* and the capacitor is held at mir, so it meets out1 at the load-node voltage on release
xlag_switch lag calb held vss sg13_lv_nmos w=10u l=0.13u ng=2 ; well under the 17 kohm in series
xhold_switch held cal mir vss sg13_lv_nmos w=1u l=0.13u ng=1 ; only tracks mir between trial bits
xout_hold out calb vin vin sg13_lv_pmos w=4u l=0.13u ng=1 ; holds out2 at vin against the 20 uA of xamp, so release starts with the pass device off

* cal complement
xinvn calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
xinvp calb cal vin vin sg13_lv_pmos w=1u l=0.13u ; logic inverter
.ends ea_stage2
