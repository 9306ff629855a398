.subckt soft_start vin vss pb clk cal tail mir limiting ramp

* non-overlapping phases
* each phase needs the clock and its delayed copy to agree, which leaves a gap of one delay at both edges
* and no loop that the operating point has to resolve
xdelay clk_late clk vin vss sg13g2_dlygate4sd1_1
xphase1 phase1 clk clk_late vin vss sg13g2_nor2_1
xphase2 phase2 clk clk_late vin vss sg13g2_and2_1
xcharge_n charge_n phase1 vin vss sg13g2_inv_1
xcal_n cal_n cal vin vss sg13g2_inv_1
xshare share phase2 cal_n vin vss sg13g2_and2_1
xshare_n share_n share vin vss sg13g2_inv_1

* charge-sharing pump
* each phase-2 step moves the ramp by cs over the ramp's whole capacitance of its distance to vin, a capacitor
* ratio at the clock rate. the pump runs from release on, and the ramp creeps up to vin.
xcharge sample charge_n vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ; small, injects little
xshare_nsw ramp share sample vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; passes the low part of the ramp
xshare_psw ramp share_n sample vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ; passes the high part of the ramp
xcs sample vss cap_cmim w=6.32e-6 l=6.32e-6 ; 60 ff
xcr ramp vss cap_cmim w=51.5e-6 l=51.5e-6 ; 4 pf, with the 4 pf behind the smoothing a ratio of 0.0075 to cs
xw_sample sample vss cparasitic c=2f ; cs plate to the two switches

* ramp at vss during calibration
xhold ramp cal vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; long against leakage into the 4 pf

* keeper
* a trickle from the bias holds the ramp at vin when the clock stops, and gives its nodes a dc path
xkeep ramp pb vin vin sg13_lv_pmos w=0.15u l=40u ng=1 ; tens of na, below the pump's rate

* back-off
* while the current limit acts a weak sink lowers the ramp until the loop asks for less than the limit,
* so the first stage leaves saturation and the output climbs back at the soft-start slope
xback_off ramp limiting vss vss sg13_lv_nmos w=0.15u l=10u ng=1 ; a few ua on the 8 pf of the ramp

* smoothing
* the loop answers each pump step with a burst of current near the limit, so the steps are smoothed over
* about four clock periods before they reach the input device
xsmooth ramp ramp_smooth vss rhigh w=0.5e-6 l=184e-6 b=0 ; 500 kohm
xcf ramp_smooth vss cap_cmim w=51.5e-6 l=51.5e-6 ; 4 pf, 2 us with the resistor

* third input of the first stage
* the lower of the ramp and the reference takes the reference side of the pair, so the loop follows the ramp
* and the reference device takes over without a step. its drain opens during calibration.
xinput ramp_drain ramp_smooth tail tail sg13_lv_pmos w=100u l=0.5u ng=10 ; stronger than m1, so the input trails the ramp by 30 to 40 mv
xopen mir cal_n ramp_drain vss sg13_lv_nmos w=2u l=0.13u ng=1 ; mir sits near 0.3 v, so an nmos switch conducts well
xw_ramp ramp_smooth vss cparasitic c=10f ; ramp line to the input device
.ends soft_start
