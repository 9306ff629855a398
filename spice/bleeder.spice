.subckt bleeder vout vss start

* l=1u puts a 1.2 v gate near the zero-temperature-coefficient point, so the
* current holds within 2% at ss_cold 1.14 v and at ff_hot 1.32 v
xsink vout start vss vss sg13_lv_nmos w=7.4u l=1u ng=4 ; 1 ma at 0.85 v with 1.2 v on the gate

.ends bleeder
