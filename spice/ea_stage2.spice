.subckt ea_stage2 vin vss pb in out cal mir

* gain device and its load mirror
* the load copies a sense device on mir, so the stage amplifies in against mir. at 1.14 v the stage-1
* tail moves both load nodes with the supply, and a ground-referenced stage would pass that to the pass gate.
* pb stays a port for the benches that place this block, and nothing here uses it.
xamp out in vss vss sg13_lv_nmos w=10u l=2u ng=2 ; the mirror's length and about its current density, so in rests near mir over the pass-gate range
xsense sense mir vss vss sg13_lv_nmos w=5u l=2u ng=1 ; half of xamp
xsense_load sense sense vin vin sg13_lv_pmos w=4u l=2u ng=2 ; diode of the load mirror
xload out sense vin vin sg13_lv_pmos w=8u l=2u ng=4 ; twice the diode, as xamp is twice xsense

* lag doublet between the stage-1 load nodes
* the capacitor returns to mir rather than to vss, so the doublet acts on out1 against mir alone and the
* common-mode swing of the load nodes reaches stage 2 unfiltered on both of its inputs
xrlag in lag vss rppd w=2e-6 l=230e-6 b=0 ; 30 kohm keeps the 200 mohm esr plateau of the loop gain below 0 dB at the esl resonance at tt
xclag held mir cap_cmim w=108e-6 l=108e-6 ; 17.5 pF, zero near 270 khz, pole near 80 khz as the 34 pF to vss gave

* calibration holds
* while cal is high the lag network is open, so out1 settles within the two clock cycles of a trial bit,
* and both plates sit at mir, so the capacitor is empty when out1 meets mir on release
xlag_switch lag calb held vss sg13_lv_nmos w=10u l=0.13u ng=2 ; well under the 30 kohm in series
xhold_switch held cal mir vss sg13_lv_nmos w=1u l=0.13u ng=1 ; only tracks mir between trial bits
xout_hold out calb vin vin sg13_lv_pmos w=4u l=0.13u ng=1 ; holds out2 at vin against the 20 uA of xamp, so release starts with the pass device off

* cal complement
xinvn calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
xinvp calb cal vin vin sg13_lv_pmos w=1u l=0.13u ; logic inverter
.ends ea_stage2
