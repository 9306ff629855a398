.subckt current_limit vin vss nb gate clamp

* replica of the pass device, 1:300
xrep sense gate vin vin sg13_lv_pmos w=20u l=0.25u ng=2

* twenty bias units, 100 uA, set the limit near 30 mA
xref sense nb vss vss sg13_lv_nmos w=20u l=2u ng=10

* excess replica current
xdio sense sense vss vss sg13_lv_nmos w=4u l=1u

* excess turned up towards vin, twice over
xsink turn sense vss vss sg13_lv_nmos w=8u l=1u ng=2
xturn turn turn vin vin sg13_lv_pmos w=4u l=1u
xout clamp turn vin vin sg13_lv_pmos w=4u l=1u
.ends current_limit
