.subckt current_limit vin vss nb gate clamp

* replica of the pass device
* w=20u l=0.25u is 1:300 of the pass device at the same length, so it tracks the pass current
xrep sense gate vin vin sg13_lv_pmos w=20u l=0.25u ng=2

* reference
* twenty bias units, 100 uA, set the limit near 30 mA
xref sense nb vss vss sg13_lv_nmos w=20u l=2u ng=10

* excess replica current
* l=1u diode takes only the replica current above the reference
xdio sense sense vss vss sg13_lv_nmos w=4u l=1u

* clamp on the pass gate
* the excess is mirrored twice over and pushed into the gate, whose capacitance is the loop's dominant pole
xsink turn sense vss vss sg13_lv_nmos w=8u l=1u ng=2 ; twice the diode
xturn turn turn vin vin sg13_lv_pmos w=4u l=1u ; pmos turn-around diode
xout clamp turn vin vin sg13_lv_pmos w=4u l=1u ; equal to the diode
.ends current_limit
