.subckt bleeder vin vout vss start

* l=1u puts a 1.2 v gate near the zero-temperature-coefficient point, so the
* current holds within 2% at ss_cold 1.14 v and at ff_hot 1.32 v
xsink vout drive vss vss sg13_lv_nmos w=7.4u l=1u ng=4 ; 1 ma at 0.85 v with 1.2 v on the gate

* gate drive
* a weak long pull-down lets the gate fall over about a microsecond, so the sink current stops slowly
* and its edge through the output capacitor's inductance leaves no spike on the output
xstart_n_p start_n start vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ; logic inverter
xstart_n_n start_n start vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
xpull_up drive start_n vin vin sg13_lv_pmos w=1u l=0.13u ng=1 ; turns the sink on at once
xpull_down drive start_n vss vss sg13_lv_nmos w=0.15u l=30u ng=1 ; under 1 ua, sets the turn-off slope
xslow drive vss cap_cmim w=25.8e-6 l=25.8e-6 ; 1 pf beside the sink gate
.ends bleeder
