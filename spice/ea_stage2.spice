.subckt ea_stage2 vin vss pb in out cal mir

* gain device and its load mirror
* the load copies a sense device on mir, so the stage amplifies in against mir. at 1.14 v the stage-1
* tail moves both load nodes with the supply, and a ground-referenced stage would pass that to the pass gate.
* pb stays a port for the benches that place this block, and nothing here uses it.
xamp out in vss vss sg13_lv_nmos w=5u l=1u ng=2 ; a quarter of the l=2u device's gate on out1, 13 ua at tt
xsense sense mir vss vss sg13_lv_nmos w=2.5u l=1u ng=1 ; one finger of xamp, so out1 rests near mir
xsense_load sense sense vin vin sg13_lv_pmos w=12u l=2u ng=6 ; diode of the load mirror, wide so xload stays saturated with out2 at 0.97 v at ff_hot
xload out sense vin vin sg13_lv_pmos w=24u l=2u ng=12 ; twice the diode, as xamp is twice xsense

* gain setting network
* above about 25 khz the rppd sets the gain, gm of a bias copy times rppd, so it spreads 4 db over the
* corners instead of 8, and it damps the peak that the gate follower puts on out near 4 mhz. below that
* the mirror load keeps the dc gain that the operating-point term needs. the capacitor returns to vin,
* so out carries the supply ripple on to the gate.
xdamp out damp vss rppd w=2e-6 l=850e-6 b=0 ; 110 kohm
xdamp_cap damp vin cap_cmim w=200e-6 l=200e-6 ; 60 pf, doublet near 10 and 24 khz, at or under the 0.05 ma crossovers

* lag network between the stage-1 load nodes
* the capacitor returns to mir rather than to vss, so the network acts on out1 against mir alone. above
* about 1 mhz it lowers the stage-1 gain through rppd, which tracks the bias where the rhigh gain resistor
* does not, and it moves the stage-1 pole off the 200 mohm esr plateau.
xrlag in lag vss rppd w=2e-6 l=540e-6 b=0 ; 70 kohm beside the 100 kohm gain resistor
xclag held mir cap_cmim w=40e-6 l=40e-6 ; 2.4 pf, pole near 0.4 mhz and zero near 0.9 mhz

* calibration holds
* while cal is high the lag network is open, so out1 settles within the two clock cycles of a trial bit,
* and both plates sit at mir, so the capacitor is empty when out1 meets mir on release
xlag_switch lag calb held vss sg13_lv_nmos w=10u l=0.13u ng=2 ; well under the 70 kohm in series
xhold_switch held cal mir vss sg13_lv_nmos w=1u l=0.13u ng=1 ; only tracks mir between trial bits
xout_hold out release vin vin sg13_lv_pmos w=4u l=0.13u ng=1 ; holds out2 at vin against the 13 uA of xamp, so release starts with the pass device off

* out2 held for about a microsecond after release
* release drops the stage-1 tail from the reference's level to the output's and moves fb from ref to the
* tap, and for about 150 ns out1 swings far above mir. with out2 let go at once, the gate fell 0.6 v in
* 90 ns and the pass device drew a 35 ma spike at ss_cold. held until stage 1 has settled, out2 then
* leaves vin at stage 2's own slew and the loop takes the pass device on with the ramp.
xrel_p rel cal vin vin sg13_lv_pmos w=0.15u l=20u ng=1 ; long and narrow, a fraction of a microampere, 1.2 us at ss_cold
xrel_n rel cal vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; empties the delay at once when cal rises
xrel_cap rel vss cap_cmim w=18.3e-6 l=18.3e-6 ; 0.5 pf
xrel_in rel_n rel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic inverter
xrel_ip rel_n rel vin vin sg13_lv_pmos w=1u l=0.13u ng=1 ; logic inverter
xrel_on release rel_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic inverter, so the hold is on while rel is low
xrel_op release rel_n vin vin sg13_lv_pmos w=1u l=0.13u ng=1 ; logic inverter

* cal complement
xinvn calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
xinvp calb cal vin vin sg13_lv_pmos w=1u l=0.13u ; logic inverter
.ends ea_stage2
