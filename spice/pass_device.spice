.subckt pass_device vin gate vout
* l=0.25u leaks about 6 uA at ff_hot with the gate at vin, w=6000u sources about 30 mA at ss_cold with 0.65 V of vsg
xpass vout gate vin vin sg13_lv_pmos w=6000u l=0.25u ng=600
.ends pass_device
