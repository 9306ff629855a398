.subckt current_limit vin vss nb gate out1

* replica of the pass device, 1:3000
xrep sense gate vin vin sg13_lv_pmos w=2u l=0.25u

* two bias units, 10 uA, set the limit near 30 mA
xref sense nb vss vss sg13_lv_nmos w=2u l=2u ng=2

* excess replica current
xdio sense sense vss vss sg13_lv_nmos w=2u l=1u

* three times the excess is taken from out1
xout out1 sense vss vss sg13_lv_nmos w=6u l=1u ng=3
.ends current_limit
