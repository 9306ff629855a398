.subckt soft_start vin vss pb clk cal ref tap tail mir out1 ramp

* non-overlapping phases
* each phase needs the clock and its delayed copy to agree, which leaves a gap of one delay at both edges
* and no loop that the operating point has to resolve
xdelay clk_late clk vin vss sg13g2_dlygate4sd1_1
xphase1 charge clk clk_late vin vss sg13g2_nor2_1
xphase2 phase2 clk clk_late vin vss sg13g2_and2_1
xcharge_n charge_n charge vin vss sg13g2_inv_1
xcal_n cal_n cal vin vss sg13g2_inv_1
xtransfer transfer phase2 cal_n pumping vin vss sg13g2_and3_1
xtransfer_n transfer_n transfer vin vss sg13g2_inv_1

* filtered copy of ref
* cs draws 39 fc a clock, which kicked the reference pin and the first stage's inputs through 10 kohm and
* made the loop answer every clock with milliamps. the filter spreads it over the clock and costs about
* 40 mv of sampled voltage at its 78 na, which the pump's capacitor ratio already counts.
xsample_res ref sample vss rhigh w=0.5e-6 l=184e-6 b=0 ; 500 kohm
xsample_cap sample vss cap_cmim w=57.7e-6 l=57.7e-6 ; 5 pf

* bootstrapped charge pump
* cs takes the sampled ref in phase 1 and is stacked on a copy of the step node in phase 2, so every clock
* moves the same charge whatever the ramp's level, and the slope is ref times f times cs over the ramp's
* capacitance, about 9 v/ms at the tap. the pump waits while cal is high and stops once the ramp is past ref.
xtop_n top charge sample vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtop_p top charge_n sample vin sg13_lv_pmos w=0.5u l=0.13u ng=1
xbottom bottom charge vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcs top bottom cap_cmim w=7.21e-6 l=7.21e-6 ; 78 ff
xstep_n step transfer top vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; long against leakage into the step node when hot
xstep_p step transfer_n top vin sg13_lv_pmos w=0.5u l=0.5u ng=1 ; long against leakage into the step node when hot
xstack_n follow transfer bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xstack_p follow transfer_n bottom vin sg13_lv_pmos w=0.5u l=0.13u ng=1
xw_top top vss cparasitic c=2f
xw_bottom bottom vss cparasitic c=2f

* follower of the step node
* a unity-gain 5-transistor amplifier, so the bottom plate sits on the step node within the pair's offset
xfollow_tail follow_source pb vin vin sg13_lv_pmos w=0.4u l=2u ng=1 ; a fifth of a bias unit, 1 ua
xfollow_on follow_tail below_n follow_source vin sg13_lv_pmos w=1u l=0.13u ng=1 ; off once the pump stops
xfollow_in follow_drain step follow_tail follow_tail sg13_lv_pmos w=10u l=2u ng=2 ; 20 um2, under 1 mv of offset
xfollow_out follow follow follow_tail follow_tail sg13_lv_pmos w=10u l=2u ng=2 ; matches xfollow_in
xfollow_diode follow_drain follow_drain vss vss sg13_lv_nmos w=2u l=4u ng=1
xfollow_mirror follow follow_drain vss vss sg13_lv_nmos w=2u l=4u ng=1

* smoothing
* each step lands on the step node and reaches the ramp through two rc sections of 1.5 us, so the loop
* sees a smooth slope instead of 4 mv steps at the input
xstep_cap step vss cap_cmim w=44.7e-6 l=44.7e-6 ; 3 pf
xsmooth1 step smooth vss rhigh w=0.5e-6 l=184e-6 b=0 ; 500 kohm
xsmooth_cap smooth vss cap_cmim w=44.7e-6 l=44.7e-6 ; 3 pf
xsmooth2 smooth ramp vss rhigh w=0.5e-6 l=184e-6 b=0 ; 500 kohm
xramp_cap ramp vss cap_cmim w=44.7e-6 l=44.7e-6 ; 3 pf

* keeper
* a trickle from the bias holds the ramp at vin when the clock stops, and gives its nodes a dc path
xkeep ramp pb vin vin sg13_lv_pmos w=0.15u l=80u ng=1 ; about 10 na, a tenth of the pump's rate

* ramp on the tap during calibration and about 3 us after it
* the ramp starts where the output is, at 0 v from cold and partway up after a short en-low pulse, so the
* loop neither waits with the pass device off nor kicks when the ramp catches up. release moves the tail
* from the reference down to the output's level and empties the third input's channel, which would pull
* its gate a few hundred millivolts below the tap if it were let go at once.
xdelay_up delayed cal_n vin vin sg13_lv_pmos w=1u l=0.13u ng=1 ; raises the hold at once with cal
xdelay_down delayed cal_n vss vss sg13_lv_nmos w=0.15u l=30u ng=1 ; under 1 ua, lets the hold go after about 3 us
xdelay_cap delayed vss cap_cmim w=31.6e-6 l=31.6e-6 ; 1.5 pf
xheld held delayed vin vss sg13g2_buf_1
xhold ramp held hold_mid vss sg13_lv_nmos w=0.5u l=1u ng=1 ; stacked, because an nmos leaks about 10 na a micron when hot
xhold_low hold_mid held tap vss sg13_lv_nmos w=0.5u l=1u ng=1 ; stacked

* past ref
* the ref side of this pair grows as e to the ramp's distance past ref, and its current is added to the
* ramp, so the ramp speeds up about as fast as its share of the first stage falls in the hand-over and
* the output's slope stays near the pump's. the ramp input is 24 times wider, so the pump stops with the
* ramp about 115 mv past ref, and the ref side's current then takes the ramp on to vin, where the third
* input is off. that current is handed to the step node in phase 2 only, so the smoothing takes its
* steps too, and without a clock the pair closes no loop around the ramp that the operating point has to
* resolve.
xpast_tail past_tail pb vin vin sg13_lv_pmos w=0.8u l=2u ng=2 ; 1 ua
xpast_ramp vss ramp past_tail past_tail sg13_lv_pmos w=24u l=1u ng=12 ; 24 times xpast_ref
xpast_ref past_diode ref past_tail past_tail sg13_lv_pmos w=1u l=1u ng=1 ; short, so the tail keeps its headroom with the ramp at vin
xpast_diode past_diode past_diode vss vss sg13_lv_nmos w=1u l=2u ng=1
xpast_sink below past_diode vss vss sg13_lv_nmos w=1u l=2u ng=1 ; equal to the diode
xpast_half below pb vin vin sg13_lv_pmos w=0.4u l=2u ng=1 ; one finger of the tail, so below falls at the even split
xbelow_n below_n below vin vss sg13g2_inv_1
xpumping pumping below_n vin vss sg13g2_inv_1
xraise_sink raise_diode past_diode vss vss sg13_lv_nmos w=1u l=8u ng=1 ; a quarter of the ref side's current, long against leakage
xraise_diode raise_diode raise_diode vin vin sg13_lv_pmos w=0.5u l=4u ng=1
xraise raise_mid raise_diode vin vin sg13_lv_pmos w=0.5u l=4u ng=1 ; up to 0.25 ua into the ramp
xraise_cap raise_mid vss cap_cmim w=18.3e-6 l=18.3e-6 ; 0.5 pf, holds half a clock of that current
xraise_n raise_n phase2 tracking_n vin vss sg13g2_nand2_1
xraise_on step raise_n raise_mid vin sg13_lv_pmos w=0.5u l=1u ng=1 ; off while tracking

* tracking in overload
* once the limit holds the output below the ramp, the first stage saturates with out1 far above mir, which a
* small pair detects. then a second pair compares the ramp with the tap and pulls the ramp down until it sits about 40 mv above the tap, where
* the third input keeps the loop asking for more than the limit gives. it only pulls down, so when the
* overload ends the output climbs back along the pump's slope instead of riding the ramp up.
xsaturated_source saturated_tail pb vin vin sg13_lv_pmos w=0.4u l=4u ng=1 ; about 0.5 ua
xsaturated_out1 saturated_diode out1 saturated_tail saturated_tail sg13_lv_pmos w=0.5u l=1u ng=1 ; small, so out1 carries little more load
xsaturated_mir detect mir saturated_tail saturated_tail sg13_lv_pmos w=0.5u l=1u ng=1
xsaturated_diode saturated_diode saturated_diode vss vss sg13_lv_nmos w=1u l=2u ng=1
xsaturated_sink detect saturated_diode vss vss sg13_lv_nmos w=3u l=2u ng=3 ; three times the diode, so detect rises with out1 about 40 mv above mir
xdetect_n detect_n detect vin vss sg13g2_inv_1
xtracking tracking detect_n started vin vss sg13g2_nor2b_1

* tracking only after the first hand-over
* the loop briefly saturates while the pass device turns on after release, so tracking is armed once the
* pump has stopped past ref, and cal disarms it. the pump stopping holds the latch set while regulating.
xstarted started cal started_n vin vss sg13g2_nor2_1
xstarted_n started_n below_n started vin vss sg13g2_nor2_1
xtracking_n tracking_n tracking vin vss sg13g2_inv_1
xtrack_source track_tail pb vin vin sg13_lv_pmos w=0.8u l=2u ng=1 ; 2 ua
xtrack_switch track_top tracking_n track_tail vin sg13_lv_pmos w=1u l=0.13u ng=1
xtrack_tap surplus tap track_top track_top sg13_lv_pmos w=2u l=2u ng=1
xtrack_ramp ramp_side ramp track_top track_top sg13_lv_pmos w=8u l=2u ng=4 ; four times xtrack_tap, so the pair balances 35 to 45 mv above the tap
xtrack_diode ramp_side ramp_side vss vss sg13_lv_nmos w=1u l=2u ng=1
xtrack_mirror surplus ramp_side vss vss sg13_lv_nmos w=1u l=2u ng=1
xsurplus surplus surplus vss vss sg13_lv_nmos w=1u l=2u ng=1 ; takes the tap side's surplus
xpull_ramp ramp surplus pull_ramp vss sg13_lv_nmos w=2u l=2u ng=1 ; twice the surplus
xpull_ramp_on pull_ramp tracking vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ; narrow and long, because an nmos leaks about 10 na a micron when hot
xpull_smooth smooth surplus pull_smooth vss sg13_lv_nmos w=1u l=2u ng=1
xpull_smooth_on pull_smooth tracking vss vss sg13_lv_nmos w=0.5u l=4u ng=1
xpull_step step surplus pull_step vss sg13_lv_nmos w=1u l=2u ng=1
xpull_step_on pull_step tracking vss vss sg13_lv_nmos w=0.5u l=4u ng=1

* third input of the first stage
* a copy of the reference-side composite in its own well. the lower of the ramp and the reference takes
* the reference side of the pair, so the loop follows the ramp and the reference takes over without a step.
* its well has no kit pnp beside it, because that pnp stopped the whole-circuit transient with a time step
* too small while the ramp rose, and its nanoamps do not bear on the ramp. the well's capacitance stays.
xinput_m1 ramp_drain ramp tail well_copy sg13_lv_pmos w=100u l=3u ng=10
xinput_m2 copy_mid ramp well_copy well_copy sg13_lv_pmos w=80u l=1u ng=8
xinput_m3 ramp_drain ramp copy_mid well_copy sg13_lv_pmos w=80u l=1u ng=8
xinput_r tail well_copy vss rppd w=2e-6 l=770e-6 b=0
xopen mir cal_n ramp_drain vss sg13_lv_nmos w=2u l=0.13u ng=1 ; mir sits near 0.3 v, so an nmos switch conducts well
xw_ramp ramp vss cparasitic c=10f
xw_well well_copy vss cparasitic c=100f ; the copy's wells against the substrate
xw_copy_mid copy_mid vss cparasitic c=5f
.ends soft_start
