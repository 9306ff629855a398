.subckt gate_buffer vin vss pb nb in gate cal

* cal complement
xinvn calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
xinvp calb cal vin vin sg13_lv_pmos w=1u l=0.13u ; logic inverter

* pull-up source
* 60 uA rather than 40 puts the pass-gate pole above the crossing with 200 mohm of esr at 5 mA
xsrc gate pb vin vin sg13_lv_pmos w=24u l=2u ng=12 ; twelve bias units for 60 uA

* follower with its body on its source
xfol drain in gate gate sg13_lv_pmos w=300u l=0.5u ng=30 ; w/l 600 in 10 um fingers, which have the lower threshold, holds out2 80 mv over its floor at ss_cold and 5 ma

* drain switch opens during calibration
xsw drain calb limited vss sg13_lv_nmos w=10u l=0.13u ng=2 ; tens of mV at 120 uA

* pull-down limit
* the limit leaves the gate a high-impedance node when the current limit clamps it, so the clamp wins over the follower
xlim limited nb vss vss sg13_lv_nmos w=24u l=2u ng=12 ; 24 bias units for 120 uA

* pass gate to vin during calibration, so the pass device stays off
xoff gate calb vin vin sg13_lv_pmos w=10u l=0.13u ng=2 ; pulls the large pass gate to vin within a clock cycle
.ends gate_buffer
