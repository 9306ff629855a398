.subckt ea_stage2 vin vss pb in out cal mir

* gain device and its load mirror
* the load copies a sense device on mir, so the stage amplifies in against mir. at 1.14 v the stage-1
* tail moves both load nodes with the supply, and a ground-referenced stage would pass that to the pass gate.
* pb stays a port for the benches that place this block, and nothing here uses it.
xamp out in vss vss sg13_lv_nmos w=5u l=1u ng=2 ; 5 um2 of gate on out1, so the stage-1 pole stays near 8 mhz
xsense sense mir vss vss sg13_lv_nmos w=2.5u l=1u ng=1 ; one finger of xamp, so out1 rests near mir
xsense_load sense sense vin vin sg13_lv_pmos w=12u l=2u ng=6 ; diode of the load mirror, wide for 0.25 v of saturation at ff_hot
xload out sense vin vin sg13_lv_pmos w=24u l=2u ng=12 ; twice the diode, as xamp is twice xsense

* gain setting network
* above about 30 khz the rppd sets the gain to gm times 110 kohm, a ratio to the bias resistor, and it
* damps the peak that the gate follower puts on out. below that the mirror load keeps the dc gain for
* the operating-point term. the capacitor returns to vin, so out carries the supply ripple to the gate.
xdamp out damp vss rppd w=2e-6 l=850e-6 b=0 ; 110 kohm, about 9 at tt with xamp
xdamp_cap damp vin cap_cmim w=200e-6 l=200e-6 ; 60 pf, zero near 24 khz, under the 0.05 ma crossover

* lag network between the stage-1 load nodes
* the capacitor returns to mir rather than to vss, so the network acts on out1 against mir alone. it
* halves the stage-1 gain above about 1 mhz through rppd, which tracks the bias where the rhigh gain
* resistor does not, and it moves the stage-1 pole away from the 200 mohm esr plateau.
xrlag in lag vss rppd w=2e-6 l=540e-6 b=0 ; 70 kohm beside the 100 kohm gain resistor
xclag held mir cap_cmim w=40e-6 l=40e-6 ; 2.4 pf, zero near 1 mhz

* calibration holds
* while cal is high the lag network is open, so out1 settles within the two clock cycles of a trial bit,
* and both plates sit at mir, so the capacitor is empty when out1 meets mir on release
xlag_switch lag calb held vss sg13_lv_nmos w=10u l=0.13u ng=2 ; well under the 70 kohm in series
xhold_switch held cal mir vss sg13_lv_nmos w=1u l=0.13u ng=1 ; only tracks mir between trial bits
xout_hold out calb vin vin sg13_lv_pmos w=4u l=0.13u ng=1 ; holds out2 at vin against the 12 uA of xamp, so release starts with the pass device off

* cal complement
xinvn calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
xinvp calb cal vin vin sg13_lv_pmos w=1u l=0.13u ; logic inverter
.ends ea_stage2
