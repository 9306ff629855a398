.subckt bleeder vin vout vss start ramp

* l=1u puts a 1.2 v gate near the zero-temperature-coefficient point, so the
* current holds within 2% at ss_cold 1.14 v and at ff_hot 1.32 v
xsink vout drive vss vss sg13_lv_nmos w=7.4u l=1u ng=4 ; 1 ma at 0.85 v with 1.2 v on the gate

* gate drive
* the sink waits for the soft start's ramp to pass mid-supply, which it does once the output is within
* about 1%, so the ramp's current stays clear of the limit's flag. weak long devices move the gate over
* about a microsecond both ways, so the sink current changes slowly and its edges through the output
* capacitor's inductance leave no spike on the output.
xstart_n start_n start ramp vin vss sg13g2_nand2_1
xpull_up drive start_n vin vin sg13_lv_pmos w=0.15u l=10u ng=1 ; a few ua, sets the turn-on slope
xpull_down drive start_n vss vss sg13_lv_nmos w=0.15u l=30u ng=1 ; under 1 ua, sets the turn-off slope
xslow drive vss cap_cmim w=25.8e-6 l=25.8e-6 ; 1 pf beside the sink gate
.ends bleeder
