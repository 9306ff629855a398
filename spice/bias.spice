.subckt bias vin vss en ref pb nb bias_ok

* enable
xdisable_p disable en vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ; logic inverter, speed unimportant
xdisable_n disable en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
xoff_pb pb en vin vin sg13_lv_pmos w=0.5u l=0.5u ng=1 ; holds pb at vin, long enough to leak little when hot
xoff_core core_gate disable vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; holds the core gate low
xoff_nb nb disable vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; holds nb low

* beta multiplier
xmirror_out pb pb vin vin sg13_lv_pmos w=2u l=2u ng=1 ; the unit pmos, so pb is the interface gate
xmirror_in core_gate pb vin vin sg13_lv_pmos w=2u l=2u ng=1 ; unit pmos, equal branch currents
xdiode core_gate core_gate vss vss sg13_lv_nmos w=20u l=2u ng=1 ; weak inversion at 5 ua, l=2u for less dibl on the supply
xwide1 pb core_gate core_source vss sg13_lv_nmos w=20u l=2u ng=1 ; one of eight units, ratio 8
xwide2 pb core_gate core_source vss sg13_lv_nmos w=20u l=2u ng=1 ; one of eight units
xwide3 pb core_gate core_source vss sg13_lv_nmos w=20u l=2u ng=1 ; one of eight units
xwide4 pb core_gate core_source vss sg13_lv_nmos w=20u l=2u ng=1 ; one of eight units
xwide5 pb core_gate core_source vss sg13_lv_nmos w=20u l=2u ng=1 ; one of eight units
xwide6 pb core_gate core_source vss sg13_lv_nmos w=20u l=2u ng=1 ; one of eight units
xwide7 pb core_gate core_source vss sg13_lv_nmos w=20u l=2u ng=1 ; one of eight units
xwide8 pb core_gate core_source vss sg13_lv_nmos w=20u l=2u ng=1 ; one of eight units
xr core_source core_bottom vss rppd w=2e-6 l=117e-6 b=0 ; n ut ln8 over 5 ua at tt
* the wide devices leak about 2.5 ua at ff_hot with their gates low, so en also opens their source
xoff_source core_bottom en vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ; about 1% of the resistor when on

* nb branch
xnb_source nb pb vin vin sg13_lv_pmos w=2u l=2u ng=1 ; unit pmos copy, 5 ua
xnb_diode nb nb vss vss sg13_lv_nmos w=1u l=2u ng=1 ; the unit nmos, so nb is the interface gate

* start-up
* the sense sink is a fixed long device, not a mirror, so that the zero-current state reads as stopped
xsense running pb vin vin sg13_lv_pmos w=1u l=2u ng=1 ; half-unit copy, 2.5 ua when running
xsense_sink running vin vss vss sg13_lv_nmos w=0.15u l=20u ng=1 ; about 1.2 ua at every corner, trips near half the core current
xkick_p1 kick_mid running vin vin sg13_lv_pmos w=1u l=0.13u ng=1 ; nor gate, series pair doubled
xkick_p2 kick disable kick_mid vin sg13_lv_pmos w=1u l=0.13u ng=1 ; nor gate, series pair doubled
xkick_n1 kick running vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; nor gate
xkick_n2 kick disable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; nor gate
xstart pb kick core_gate vss sg13_lv_nmos w=1u l=0.5u ng=1 ; pulls pb down and feeds the core gate, off once running

* amplifier headroom replica
xreplica_tail tail pb vin vin sg13_lv_pmos w=2u l=2u ng=1 ; unit pmos, like the amplifier tail
xreplica_input headroom ref tail tail sg13_lv_pmos w=20u l=1u ng=1 ; wide for weak inversion, gate current only on ref
xreplica_sink headroom nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ; 50 percent of the replica current, held once bias_ok is high
* the flag drops this part of the sink once it is high, so a supply dip that leaves the core running keeps it
xreplica_rise headroom nb rise_mid vss sg13_lv_nmos w=0.3u l=2u ng=1 ; another 30 percent until bias_ok rises
xhysteresis rise_mid ready_filtered vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; opens the rising part once bias_ok is high

* flag
xready_p1 ready_n running vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ; nand gate
xready_p2 ready_n headroom vin vin sg13_lv_pmos w=0.15u l=1u ng=1 ; nand gate, weak because headroom tops out below vin
xready_n1 ready_n running ready_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; nand gate, series pair doubled
xready_n2 ready_mid headroom vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; nand gate, series pair doubled
* the flag is filtered over about 100 ns before the output inverter, so a kick on nb or pb when the
* pass gate is released cannot glitch bias_ok and reset the calibration
xfilter ready_n ready_filtered vss rppd w=2e-6 l=770e-6 b=0 ; 100 kohm
xfilter_cap vss ready_filtered vss vss sg13_lv_nmos w=12u l=12u ng=1 ; about 1 pf of gate
xflag_p bias_ok ready_filtered vin vin sg13_lv_pmos w=1u l=0.13u ng=1 ; output inverter
xflag_n bias_ok ready_filtered vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; output inverter

* bias line decoupling
* the gate buffer's pull-down limit and the current-limit reference swing their drains when the pass
* gate is released, and their gate capacitance kicked nb by 90 mV, so both lines carry about 3 pf
xdecouple_nb vss nb vss vss sg13_lv_nmos w=20u l=20u ng=1 ; 400 um2 of gate, inverted at nb
xdecouple_pb vin pb vin vin sg13_lv_pmos w=20u l=20u ng=1 ; 400 um2 of gate, inverted at pb

* estimated wire loads
xw_core_gate core_gate vss cparasitic c=10f ; runs across the nine core devices
xw_core_source core_source vss cparasitic c=5f ; resistor head to the wide devices

.ends bias
