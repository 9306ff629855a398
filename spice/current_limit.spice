.subckt current_limit vin vss nb gate clamp limiting

* replica of the pass device
* w=20u l=0.25u is 1:300 of the pass device at the same length, so it tracks the pass current
xrep sense gate vin vin sg13_lv_pmos w=20u l=0.25u ng=2

* reference
* twenty-eight bias units, 140 ua, keep the limit above the soft start's current at ss_cold
xref sense nb vss vss sg13_lv_nmos w=28u l=2u ng=14

* excess replica current
* l=1u diode takes only the replica current above the reference
xdio sense sense vss vss sg13_lv_nmos w=4u l=1u

* clamp on the pass gate
* the excess is mirrored twice over and pushed into the gate, whose capacitance is the loop's dominant pole
xsink turn sense vss vss sg13_lv_nmos w=8u l=1u ng=2 ; twice the diode
xturn turn turn vin vin sg13_lv_pmos w=4u l=1u ; pmos turn-around diode
xout clamp turn vin vin sg13_lv_pmos w=4u l=1u ; equal to the diode

* limiting flag
* high once the excess passes about one bias unit, before the clamp takes the gate, so that the soft start
* backs off and the output later climbs back at its slope
xflag_source flag_in turn vin vin sg13_lv_pmos w=4u l=1u ; equal to the diode
xflag_sink flag_in nb vss vss sg13_lv_nmos w=1u l=2u ng=1 ; one bias unit
xflag_p limiting_n flag_in vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ; logic inverter
xflag_n limiting_n flag_in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
xflag_out_p limiting limiting_n vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ; logic inverter
xflag_out_n limiting limiting_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
.ends current_limit
