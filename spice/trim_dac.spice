.subckt trim_dac vin vss nb t0 t1 t2 t3 t4 mir out1 cal

* unit current
xreference mirror_gate nb vss vss sg13_lv_nmos w=1u l=2u ng=1 ; the unit nmos, 5 ua from nb
xmirror_diode mirror_gate mirror_gate vin vin sg13_lv_pmos w=8u l=2u ng=4 ; four units in the diode, 1.25 ua each
xmirror_out unit_gate mirror_gate vin vin sg13_lv_pmos w=2u l=2u ng=1 ; a quarter of the reference, 1.25 ua

* unit diode, 77 na a unit
* 17 units rather than 16 take back the few percent that the mirror output gains from its larger drain voltage.
* every unit is a self-cascode pair. a single long device loses 7 to 10% of its current
* from 0.4 v to 0.2 v of drain, the pair under 2%.
* each bit, and the diode, is one instance of 2^k unit fingers. the kit scales mismatch with total area,
* so a bit spreads as its units would, and the whole-circuit transient carries 35 devices here instead of 122.
xdiode_low diode_mid unit_gate vss vss sg13_lv_nmos w=34u l=8u ng=17 ; 17 units of 16 um2, weak inversion
xdiode_top unit_gate unit_gate diode_mid vss sg13_lv_nmos w=136u l=2u ng=17 ; w/l 16 times the lower device, holds its drain near 70 mv

* bit 0
xbit0_low bit0_mid unit_gate vss vss sg13_lv_nmos w=2u l=8u ng=1 ; one unit lower device
xbit0_top bit0 unit_gate bit0_mid vss sg13_lv_nmos w=8u l=2u ng=1 ; one unit cascode device
xsteer0_mir mir t0 bit0 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; switch, millivolts of drop at 77 na
xsteer0_out out1 t0_n bit0 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; switch, matches the mir side
xinvert0_p t0_n t0 vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ; logic inverter
xinvert0_n t0_n t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter

* bit 1
xbit1_low bit1_mid unit_gate vss vss sg13_lv_nmos w=4u l=8u ng=2 ; 2 unit lower devices
xbit1_top bit1 unit_gate bit1_mid vss sg13_lv_nmos w=16u l=2u ng=2 ; 2 unit cascode devices
xsteer1_mir mir t1 bit1 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; switch, millivolts of drop at 154 na
xsteer1_out out1 t1_n bit1 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; switch, matches the mir side
xinvert1_p t1_n t1 vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ; logic inverter
xinvert1_n t1_n t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter

* bit 2
xbit2_low bit2_mid unit_gate vss vss sg13_lv_nmos w=8u l=8u ng=4 ; 4 unit lower devices
xbit2_top bit2 unit_gate bit2_mid vss sg13_lv_nmos w=32u l=2u ng=4 ; 4 unit cascode devices
xsteer2_mir mir t2 bit2 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; switch, millivolts of drop at 308 na
xsteer2_out out1 t2_n bit2 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; switch, matches the mir side
xinvert2_p t2_n t2 vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ; logic inverter
xinvert2_n t2_n t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter

* bit 3
xbit3_low bit3_mid unit_gate vss vss sg13_lv_nmos w=16u l=8u ng=8 ; 8 unit lower devices
xbit3_top bit3 unit_gate bit3_mid vss sg13_lv_nmos w=64u l=2u ng=8 ; 8 unit cascode devices
xsteer3_mir mir t3 bit3 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; switch, millivolts of drop at 616 na
xsteer3_out out1 t3_n bit3 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; switch, matches the mir side
xinvert3_p t3_n t3 vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ; logic inverter
xinvert3_n t3_n t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter

* bit 4
xbit4_low bit4_mid unit_gate vss vss sg13_lv_nmos w=32u l=8u ng=16 ; 16 unit lower devices
xbit4_top bit4 unit_gate bit4_mid vss sg13_lv_nmos w=128u l=2u ng=16 ; 16 unit cascode devices
xsteer4_mir mir t4 bit4 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; switch, millivolts of drop at 1232 na
xsteer4_out out1 t4_n bit4 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; switch, matches the mir side
xinvert4_p t4_n t4 vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ; logic inverter
xinvert4_n t4_n t4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter

* half a step during calibration
* the search stops on the last code before the comparator flips, which would leave up to a whole step.
* half a unit on one load node while cal is high centres that on zero, and it goes to vin afterwards.
xhalf_low half_mid unit_gate vss vss sg13_lv_nmos w=1u l=8u ng=1 ; half a unit lower device
xhalf_top half unit_gate half_mid vss sg13_lv_nmos w=4u l=2u ng=1 ; half a unit cascode device
xhalf_on out1 cal half vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; switch, matches the bit switches
xhalf_off vin cal_n half vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; dump, keeps the cascode saturated
xinvert_cal_p cal_n cal vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ; logic inverter
xinvert_cal_n cal_n cal vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter

* estimated wire loads
xw_unit_gate unit_gate vss cparasitic c=20f ; runs across all 48 units
xw_mirror_gate mirror_gate vss cparasitic c=5f ; local mirror

.ends trim_dac
