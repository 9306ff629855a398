.subckt current_limit vin vss nb gate clamp limiting

* replica of the pass device
* w=20u l=0.25u is 1:300 of the pass device at the same length, so it tracks the pass current
xrep sense gate vin vin sg13_lv_pmos w=20u l=0.25u ng=2

* reference
* a gate-source voltage over rppd instead of the bias current, which spreads 2.2 to 1 over the corners.
* the threshold falls where rppd falls, so the reference moves under 5 % from ss_cold to ff_hot.
xvt_sink vt_drain nb vss vss sg13_lv_nmos w=1u l=2u ng=1 ; one bias unit, only sets the inversion level
xvt vt_drain vt_gate vin vin sg13_lv_pmos w=5u l=0.5u ng=1 ; its gate-source voltage is the reference
xvt_res vin vt_gate vss rppd w=2e-6 l=346e-6 b=0 ; 45 kohm, 10 ua
xvt_follow ref_diode vt_drain vt_gate vin sg13_lv_pmos w=20u l=0.5u ng=2 ; passes the resistor current
xref_diode ref_diode ref_diode vss vss sg13_lv_nmos w=2u l=2u ng=1 ; one reference unit
xref sense ref_diode vss vss sg13_lv_nmos w=24u l=2u ng=12 ; twelve units, about 120 ua
* excess replica current
* l=1u diode takes only the replica current above the reference
xdio sense sense vss vss sg13_lv_nmos w=2u l=1u ng=1 ; short, so sense stays low in limit

* clamp on the pass gate
* the excess is mirrored four times over and pushed into the gate, whose capacitance is the loop's dominant
* pole, so the limit sits within about 20 % of the reference where the buffer pulls hardest
xsink turn sense vss vss sg13_lv_nmos w=8u l=1u ng=4 ; four times the diode
xturn turn turn vin vin sg13_lv_pmos w=16u l=0.5u ng=4 ; turn-around diode, wide for 100 ua at ff_hot
xout clamp turn vin vin sg13_lv_pmos w=16u l=0.5u ng=4 ; equal to the diode

* limiting flag
* a second replica against ten reference units, so the flag rises at about five sixths of the reference,
* before the clamp takes the gate, and the soft start backs off. the flag does not read the excess, because
* the excess diode already leaks 0.2 ua at ff_hot and 16 ma, far below the limit.
xflag_replica flag_in gate vin vin sg13_lv_pmos w=20u l=0.25u ng=2 ; equal to the replica
xflag_sink flag_in ref_diode vss vss sg13_lv_nmos w=20u l=2u ng=10 ; ten reference units
xflag_p limiting_n flag_in vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ; logic inverter
xflag_n limiting_n flag_in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
xflag_out_p limiting limiting_n vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ; logic inverter
xflag_out_n limiting limiting_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
.ends current_limit
