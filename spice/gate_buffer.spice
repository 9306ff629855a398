.subckt gate_buffer vin vss pb nb in gate cal

* cal complement
xinvn calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp calb cal vin vin sg13_lv_pmos w=1u l=0.13u

* pull-up source, twelve bias units for 60 uA
* 60 uA rather than 40 puts the pass-gate pole above the crossing with 200 mohm of esr at 5 mA
xsrc gate pb vin vin sg13_lv_pmos w=24u l=2u ng=12

* follower with its body on its source, w/l 100 keeps it in weak inversion at 60 uA
xfol drain in gate gate sg13_lv_pmos w=100u l=1u ng=10

* drain switch opens during calibration
xsw drain calb limited vss sg13_lv_nmos w=10u l=0.13u ng=2

* pull-down limit, 24 bias units for 120 uA
* the limit leaves the gate a high-impedance node when the current limit clamps it, so the clamp wins over the follower
xlim limited nb vss vss sg13_lv_nmos w=24u l=2u ng=12

* pass gate to vin during calibration, so the pass device stays off
xoff gate calb vin vin sg13_lv_pmos w=10u l=0.13u ng=2
.ends gate_buffer
