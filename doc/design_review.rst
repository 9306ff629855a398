Design review
=============

The plan was reviewed before design work by readers who had only the
specification and the plan. Each finding below names the failing case, its
severity, the change made, and the run that covers it. Rows named in the last
column are entries of ``signoff/limora.toml`` or of its locked limits.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - 1
     - Pass-gate window too narrow. At ff_hot and 0.05 mA the gate must reach
       about 1.17 V, but a single ground-referenced stage tops out near
       0.96 V. At ss_cold and 5 mA the gate cannot fall far enough.
     - critical
     - A second stage (ea_stage2, NMOS common source with a PMOS load from
       VIN) and a PMOS source-follower buffer with its body on its source.
     - ``op_window`` rows out2_floor and out2_ceiling at every corner, at
       0.05 and 5 mA, and gate_floor and gate_ceiling at every corner on a
       buffer and pass-device copy with stage 2's output held at its floor
       or ceiling, where the load does not enter. ``ldo_cal`` at both
       loads.
   * - 2
     - A short-channel pass device leaks about 2 mA at ff_hot with its gate at
       VIN, far above the 70 uA that the lightest load and the divider sink.
     - critical
     - The pass device is 6000 um by 0.25 um. It leaks 5.6 uA at ff_hot, and
       at ss_cold it sources 8.4 mA with stage 2 at 0.1 V and 32 mA with
       stage 2 at 0 V, as during the start-up ramp.
     - ``op_window`` row pass_leakage at every corner.
   * - 3
     - A gate clamp sized at ff_hot starves the start-up ramp at ss_cold, and
       a release window of fixed length ends before arrival.
     - critical
     - A replica current limit (1:300), start ending on the comparator's first
       flip once the tap reaches REF, a 128-cycle time-out, and the load and
       bleeder counted in the ramp.
     - ``ldo_cal`` enable_time at every corner and both loads, with the inrush
       peak printed and held by the row inrush. ``limit_stability`` rows
       limit_window and limit_phase_margin.
   * - 4
     - With the stage-1 output near 0.12 V at ss_cold, the mirror and DAC
       sinks fall into triode and the gain collapses.
     - major
     - Stage 2 is matched in current density to the mirror, so out1 rests
       near mir and both stay saturated.
     - ``op_window`` row mirror_saturation. ``psrr`` at ss_cold.
   * - 5
     - Transconductance, output resistance, node capacitance and trim step
       disagree, and the stage-1 pole lands at the crossover.
     - major
     - One set of stage-1 figures, measured. gm_eff is 0.23 mS rather than
       the planned 0.4 mS, the trim step follows from it, and the stage-1
       gain is set by a 100 kOhm resistor across the load nodes and a lag
       network on out1.
     - ``ea_ac`` prints gm_eff, stage-1 gain and pole. ``stability`` at every
       corner, load and ESR.
   * - 6
     - Source-to-well forward bias adds to the tail voltage, so at ss_cold the
       tail source leaves saturation.
     - major
     - Forward bias kept near 40 to 70 mV, with VIN minus the tail printed.
     - ``op_window`` rows tail_headroom and forward_bias.
   * - 7
     - With en tied high while VIN ramps, the flip-flops start in any state.
       A 200 ns en-low pulse turns the bias off while calibration never
       restarts.
     - major
     - Reset is asserted asynchronously while en or bias_ok is low and is
       released through a two-flop synchroniser.
     - Icarus bench ``tests/fsm/tb_cal_fsm.sv`` (en pulse, bias_ok low),
       ``fsm_reset``, and the ``ldo_cal_ramp`` and ``ldo_cal_glitch``
       benches.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - 1
     - With en tied to VIN during a 1 V/ms ramp, a flag on the bias core
       alone lets calibration run at about 0.7 V, before the input pair has
       headroom, and a code of 0 or 31 is kept.
     - major
     - bias_ok also needs a replica of the input branch (a tail copy feeding
       a PMOS with its gate on REF) to carry 80 % of its current. It rises
       at VIN of 1.07 V at tt, 1.09 V at ss_cold and 1.03 V at ff_hot.
     - ``bias_startup`` prints bias_ok_vin. ``ldo_cal_ramp`` with en tied to
       a slow VIN ramp.
   * - 2
     - A calibration that does nothing, or searches with the wrong polarity,
       could still pass the 12 mV rows where the other errors are small.
     - major
     - Both polarities are fixed: a higher code raises out1, and the SAR
       clears a trial bit when the comparator reads out1 above mir. A bench
       offset of plus and minus 4 mV is calibrated out and the offset left
       is measured.
     - ``cal_offset`` rows cal_offset_left, cal_offset_code_up and
       cal_offset_code_down, at every corner.
   * - 3
     - The current-limit loop runs at every start-up, with no dominant pole
       and no stability check.
     - major
     - The limit clamps the pass gate directly. The follower's pull-down is
       limited to 120 uA, so in limit the gate is a high-impedance node with
       the pass-gate capacitance on it, which is the dominant pole.
     - ``limit_stability`` row limit_phase_margin with the output held at 0 V
       and 0.7 V, at every corner.
   * - 4
     - The bleeder switches off at arrival, just as the overshoot it should
       remove begins, so at 0.05 mA and 20 mOhm the output returns to 1 %
       too slowly.
     - major
     - start stays high for 32 cycles after arrival.
     - ``ldo_cal`` runs at 20 mOhm ESR by default, at both loads.

Review of the first cut
-----------------------

The first cut was read as a designer reads it, from its netlists, operating
points and block benches, and its verification was read for what it shows.
Findings 8 to 21 of that review, and the smaller items found with them, are
below. Each figure names the run that made it. All are schematic runs unless
the row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - 8
     - The 100 kOhm gain resistor across out1 and mir set stage 1's gain to
       9.0 at tt and 6.8 at ss_cold during calibration, so the comparator's
       offset reached the input at about one trim step.
     - critical
     - A switch in series with the gain resistor opens while cal is high (port gain_on), so the comparator reads the load nodes' own gain of 40.7 to 46.6. A half-unit sink on out1 during calibration centres the search on the flip.
     - ``cal_offset`` row cal_residual: residual at the input over (trim step + 0.2 mV), 6 mismatch samples at every corner. ``ea_ac`` and ``op_window`` print the gain in both states, row stage1_gain_calibrating (at least 30).
   * - 9
     - Regulating needs out1 minus mir of -20.9 mV to +10.8 mV, which
       calibration cannot see, up to 3.9 mV at the output.
     - major
     - ``op_window`` prints the term from both states' out1 minus mir, each referred to the input by its own gain, times 1/beta. Stage 2 shares the mirror's length and current density. It is 0.08 to 2.04 mV.
     - ``op_window`` row operating_point_term (at most 4 mV) at every corner and both loads. Since stage 2 reads out1 against mir it is at most 2.2 mV at the crossings too. ``cal_offset`` residual under mismatch at every corner. ``make mismatch`` runs the whole circuit on 6 samples at ss_cold and ff_hot; it has not been run on this edition's circuit, and the term under mismatch stands open in ``signoff/pending``.
   * - 10
     - Removing the gain resistor for good would leave the lag doublet
       unchecked and the margin at 0.05 mA near 43 degrees.
     - critical
     - The resistor stays in the loop and is opened only while cal is high.
     - ``stability`` row phase_margin at every corner, 0.05, 0.5 and 5 mA, 20 and 200 mOhm (worst 51.1 degrees). At the ff_cold crossing with 200 mOhm and 5 mA it is 12.2 degrees, listed in ``signoff/pending``.
   * - 11
     - The body drive used 36 to 72 mV of forward bias and bought about 10 %
       more gm per microampere. Documents said the forward bias adds to the
       tail voltage and that a gate-body junction current flows.
     - major
     - The self-cascode devices are eight 10 um fingers and each well resistor is 100 kOhm, so the forward bias is 71 mV at ss_cold, 98 at tt and 132 at ff_hot, with VIN minus tail at least 180 mV. The body drive gives 13 to 17 % more gm per microampere and 9 to 12 % less input noise than the same pair with each body on its source, and the tail sits 11 to 27 mV lower. Documents and comments are corrected. The reference pin carries 1.41 nA at ff_hot.
     - ``ea_ac`` rows body_drive_gm and body_drive_noise (ratios against the source-tied pair) at every corner. ``op_window`` rows tail_headroom and forward_bias.
   * - 12
     - bias_ok fell at VIN of 1.091 V at ss_cold with no hysteresis, so a
       dip to 1.08 V restarted calibration and dropped the output.
     - major
     - The headroom replica's sink drops from 80 % to 50 % of the replica current once bias_ok rises. bias_ok rises at 1.071 V and falls at 1.000 V at ss_cold, 71 mV lower. The logic keeps its code through a dip that leaves the bias running.
     - ``bias_startup`` rows bias_ok_rise and bias_ok_hysteresis at every corner. ``ldo_cal_dip`` at ss_cold and 5 mA (rows dip_recovery, dip_keeps_code, dip_no_recalibration).
   * - 13
     - The lag capacitor started at 0 V at release, out2 could sit at a rail
       during calibration, and a tracking ramp makes the comparator's first
       flip a false arrival.
     - major
     - While cal is high the lag capacitor is held at mir and out2 at vin. Release is a fixed 128 cycles (64 us), longer than the slowest soft-start ramp, with no comparator strobe.
     - ``ldo_cal`` rows vout_error, enable_time and inrush at every corner and both loads. The Icarus bench of the logic.
   * - 14
     - The current limit and the start-up slope both follow the bias current,
       which spreads 2.2 to 1, so the 30 to 50 mA window and the 50 mA
       inrush could not both be met.
     - major
     - A soft start sets the output's slope from the clock: a charge-sharing pump (a capacitor ratio of about 0.0075 per clock) drives a third input device on the reference side, so the lower of the ramp and REF sets the target. The limit's reference is 28 bias units, above the soft start's current at ss_cold. One attempt at a reference that spreads less is recorded in the failure notes.
     - ``ldo_cal`` rows inrush and enable_time. ``limit_stability`` rows limit_window and limit_phase_margin. With the limit's reference from a gate-source voltage over rppd (failure notes), the limit reads 30.9 to 44.1 mA and the inrush 32.1 to 40.1 mA at every corner.
   * - 15
     - The loop model would miss the supply path through stage 2's
       VIN-referenced load.
     - major
     - The model carries stage 2's share of VIN at the pass gate as a gain
       that passes the buffer's pole, with a zero, fitted at each corner from
       a block bench of stage 2, the buffer and the pass device. Without it
       the model is 7.6, 3.8 and 11.0 dB off at tt, ss_cold and ff_hot (figure
       psrr_100k_no_share_db). Two more paths were found while fitting, and
       are carried too (findings 22 and 23).
     - ``model_psrr`` row model_psrr at every corner: the model is within
       0.15, 0.08 and 0.19 dB of the transistors at 100 kHz.
   * - 16
     - Split self-cascode stacks do not merge in LVS.
     - minor
     - The midpoints of a side's self-cascode stacks are joined in metal in the drawn core.
     - ``signoff/ea_core.toml`` lvs (Magic and netgen) and the kit's own KLayout LVS (row kit_lvs_match).
   * - 17
     - At ff_hot and 0.05 mA the output was still falling in ldo_cal's
       window (4.92 mV read, 4.41 mV settled).
     - major
     - ldo_cal prints the change of the output's average between its last
       two 10 us windows.
     - ``ldo_cal`` row vout_drift (at most 0.25 mV between the 120 to 130 us and 130 to 140 us windows) at every corner and both loads.
   * - 18
     - bias_startup judged only copies enabled after their ramps.
     - major
     - Each ramp in ``bias_startup`` also has a copy enabled part-way up the ramp, with its own unit load, and the judged start-up time is the worst of all copies. A copy that never starts reports the run length.
     - ``bias_startup`` row bias_startup at every corner.
   * - 19
     - The phase-margin script's worst pick was untested; min could become
       max and every test still passed.
     - minor
     - Known-answer cases with three crossings of unequal margin, the worst
       first, last and in the middle, go through the post script itself.
     - ``tests/test_measure.py`` test_post_stability_worst_of_three. With
       min changed to max in the script, all three cases fail.
   * - 20
     - The bleeder's 1 mA stopped within 0.1 ns, and the 1 nH of the
       capacitor put a 10 mV spike on the output.
     - major
     - A weak 30 um pull-down and 1 pF on the bleeder's gate turn it off over about a microsecond.
     - ``ldo_cal`` row enable_time at every corner and both loads.
   * - 21
     - Leaving the current-limited start-up ramp overshot +17.5 mV at tt and
       5 mA.
     - major
     - The soft start sets the start-up slope, and while the current limit acts a weak sink lowers the ramp, so the output returns at the soft-start slope.
     - ``ldo_limit_exit`` (a 5 Ohm short for 10 us at 5 mA) row limit_exit_peak at every corner. ``ldo_cal`` enable_time.

Smaller items found with them: the mirror's comment gave 64 um2 at 4 um
length for devices of 32 um2, and the forward bias was given as 45 mV where
36 to 72 mV was measured. Both comments are rewritten for the sizes now drawn.
The plan review's table said that gate_floor and gate_ceiling run at 0.05
and 5 mA, and it now says how they run. The
mirror now keeps at least 102 mV of saturation margin. out2 keeps 27 mV above
its floor at ss_cold and 5 mA, against the 50 mV asked for, and that row
stands open. The trim step is measured with the DAC's outputs at the
load-node voltages of a regulating amplifier copy in the same deck.

Review of the loop model and the logic
--------------------------------------

The loop model, the logic's bench and flow, and the crossings were read
together, and each finding below was checked with a run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - 22
     - A model whose supply enters only through stage 2 and the pass device
       gave 53.3 dB of PSRR at 100 kHz at tt, against 37.7 dB on
       transistors: stage 1's load nodes move with VIN by about 6 mV/V
       referred to its input.
     - major
     - The model carries stage 1's supply path referred to its input, with a
       zero, fitted from the stage-1 block bench with VIN driven.
     - ``model_psrr`` row model_psrr at every corner.
   * - 23
     - At the crossings PSRR at 100 kHz was 26.0 dB (ss_hot), 23.6 dB
       (ss_bcs) and 29.9 dB (ff_hot_low): at 1.14 V the tail source moves
       both load nodes with VIN, and the ground-referenced stage 2 amplified
       that common mode. The loop model showed that no loop gain mends it.
     - major
     - Stage 2's load mirrors a sense device on mir, so stage 2 amplifies
       out1 against mir, and the lag capacitor returns to mir. The model
       carries stage 1's common mode and stage 2's common-mode gain.
     - ``psrr`` row psrr_100k at every corner (37.3 to 49.8 dB) and ``make
       crossings`` (31.2 to 49.9 dB at the crossings); ``stability`` at every
       corner; ``model_psrr``.
   * - 24
     - ``model_cal``'s block benches drew other devices than the
       whole-circuit benches of the same seed, since the kit draws mismatch
       per device in netlist order, so the model's and the transistors'
       output errors could not be compared draw by draw.
     - major
     - ``model_cal`` measures each draw in place, in a deck that places the
       regulator exactly as the whole-circuit benches do, with the logic
       replaced by sources, which draw nothing.
     - ``model_cal`` row model_vout_error (30 draws at tt). The measurement
       in place was replaced by block decks (finding 33 below).
   * - 25
     - The trim DAC slips first tried (bit 4's steering switches swapped,
       bit 4's lower devices at 2 um length) would not move the model's
       output error past 12 mV, so a fault planted that way would pass
       unseen.
     - minor
     - The planted slip draws bit 4's lower devices at the cascode's 128 um
       width. The block measurement reads bit 4 at 4.7 times its weight.
     - [[fault]] trim_dac_bit4_width, caught by row model_vout_error on every
       draw.
   * - 26
     - ready rises after the release count even when the output never
       arrives (output shorted to 0.2 V), since release ends only on its
       count.
     - minor
     - As planned: ready marks the end of the start-up sequence, not
       regulation. The datasheet says so.
     - ``fsm_bench`` case "no arrival, output shorted by 5 Ohm".
   * - 27
     - ``ea_ac``'s operating point did not converge with the extracted core
       at ss_hot and ff_cold.
     - minor
     - A 1e12 Ohm shunt at every node, as in ``op_window``. At ss_hot the
       stage-1 transconductance then reads 0.195 mS against the project's
       0.2 mS, listed in ``signoff/pending``.
     - ``make crossings``, ``ea_ac``.
   * - 28
     - The CI run took 37 minutes on 8 cores, over the 30 minutes asked for.
     - minor
     - ``cal_offset`` and ``ldo_cal_ramp`` run at the analog truncation-error
       tolerance that the code models' presence lowers, and ``cal_offset``
       reads its offset sooner. The other whole-circuit decks keep the lower
       tolerance, at which they do not stop. ``trim_dac`` and ``ea_ac`` have a
       node shunt for their operating points, and ``model_cal`` reads its
       balance and its comparator in fewer points.
     - ``.ci/run`` on a clean clone: 30.0 minutes wall (30 min 1 s, one second over the aim) on 8 cores, 192 CPU minutes, exit 0.

Review of the drawn and modelled edition
----------------------------------------

The edition with ea_core drawn and the loop model in place was read with loop
gains and start-up waveforms at the corners and at ff, -40 C, 1.32 V, with
the drawn core's extraction, and with its verification read for what it
shows. Findings 29 to 34 and 36 to 40 are below; finding 35, on the drawn
core's routing, is repaired with the drawing of the next blocks. Figures are
from the runs named in the last column, on this edition's circuit, with
ea_core extracted and the other blocks schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - 29
     - ff_cold, 200 mOhm, 5 mA: 11.9 degrees of phase margin, the ESR
       plateau of the loop gain crossing 0 dB near 5 MHz. Stage 2's gain
       spread 8.4 dB over the corners, and its output peaked 4.6 dB with the
       gate follower from 1 to 4 MHz.
     - critical
     - Stage 2's gain above about 25 kHz is set by 110 kOhm of rppd in
       series with 60 pF from out2 to VIN, a transconductance from the bias
       times an rppd, which also damps the out2 peak. The stage-1 lag network
       sits near 1 MHz, and a 3.75 pF capacitor across the divider's upper
       part cancels the pole of the input pair's capacitance with its
       10 kOhm. Stage 2's gain at 1 MHz spreads 3.9 dB over the nine corners.
     - Rows phase_margin and phase_margin_grid at tt, ss_cold and ff_hot,
       and phase_margin_cold at ff_cold and ff_cold_wcs
       (``signoff/limora_cold.toml``), at 0.05, 0.2, 0.5 and 5 mA and 20,
       100 and 200 mOhm. ``make loop-gain`` (every corner and crossing, 12
       points each): worst 60.3 degrees (ss_cold, 5 mA, 20 mOhm), 62.3 at
       ff_cold and 62.5 at ff_cold_wcs, both at 5 mA and 20 mOhm.
   * - 30
     - A 0.25 pF capacitor from the current limit's sense node into nb held
       the margin at tt (44.5 degrees without it, 6.9 at ff_cold), and nb
       reached the trim DAC, the limit's reference and the bias_ok replica.
     - major
     - The capacitor is gone, and the compensation of finding 29 lives in
       stage 2 and the divider.
     - ``make trim-margin`` (codes 0, 16 and 31 at ff_cold and ff_cold_wcs):
       worst 60.8 degrees at ff_cold_wcs, code 0, 5 mA and 20 mOhm, over
       48 points.
   * - 31
     - 0.5 mA, 20 mOhm crossed at the lag doublet's maximum lag (52.7
       degrees at tt, 51.1 at ss_cold), and 0.2 mA about a degree lower.
     - major
     - The stage-1 lag network moved from 80 kHz and 270 kHz to about
       0.4 and 0.9 MHz, above every light-load crossover.
     - Row phase_margin_grid at 0.2 mA at every corner; ``make loop-gain``
       gives 67.5 to 73.6 degrees at 0.2 mA over the nine corners.
   * - 32
     - The soft start's pump asked for 35 to 40 mA at start-up against a
       flag at 22 to 27 mA, and the loop relaxed with 0.4 to 40 mA bursts
       every 1.5 us at ff_hot and tt. Enable read 87 us at ff_hot.
     - major
     - A counted linear ramp: a 78 fF capacitor charged to a filtered copy
       of REF and stacked on the ramp's step node each clock, so the slope
       is REF times the clock times a capacitor ratio, smoothed by two RC
       sections. The flag no longer acts on the ramp.
     - Rows start_flag_rises, start_inrush, start_monotonic and
       enable_time at every corner and both loads; ``make crossings``.
       CI run: no rise of the flag, 23.3 to 26.0 mA of peak input current and at most 0.0017 mV of fall at tt, ss_cold and ff_hot, both loads. ``make crossings``: no rise of the flag at any
       crossing, and 20.5 to 25.8 mA of peak input current except at
       ff_cold (30.6 and 30.8 mA, open in ``signoff/pending``).
   * - 33
     - ``model_cal`` set the model's regulation shift from the whole
       transistor regulator at code 16 and left the loop's parameters at
       their defaults, so its agreement with ``ldo_cal`` showed the code
       choice only.
     - major
     - Each draw's offsets, trim weights, calibration gain, comparator
       offset and regulation shift come from a stage-1 and a stage-2 block
       deck with that draw, and the loop's parameters from the same decks
       as ``model_psrr``. No operating point of the whole regulator enters
       the model.
     - Row model_vout_error on 30 draws at tt (CI run): 0.88 to 3.58 mV, the codes agreeing with ``ldo_cal`` on the five of its six draws at tt that ran through.
   * - 34
     - Figures from earlier circuits stood as the edition's: the crossings'
       current limit, the 30-draw model error, the model's curves, two
       pending figures and two review figures.
     - major
     - Every figure of the datasheet, the README, this review and
       ``signoff/pending`` comes from one named run of this circuit.
     - ``make crossings``, ``make mismatch``, ``make noise-breakdown``,
       ``make model-plots``, ``make loop-gain`` and the CI run, each named
       beside its figures.
   * - 36
     - ``fsm_bench`` passed a code one step off the ideal, so a least
       significant bit stuck at 0 passed it.
     - minor
     - The bench expects the exact code wherever the model's comparator
       threshold lies clear of a code by more than its switching edge (0.024
       steps), and both neighbours only where it does not, with a case that
       sits on a code.
     - [[fault]] fsm_trim_lsb_stuck, caught by row fsm_bench (13 of 27
       cases fail).
   * - 37
     - In current limit after regulation the input current swung between
       about 0 and 39 mA, the pass device turned off for microseconds, and
       the output recovered in steps.
     - major
     - The flag's back-off is gone. A detector of out1 far above mir
       enables a pair that pulls the ramp down to about 40 mV above the tap,
       only downward and continuously, so the limit alone holds the current
       and the output climbs back at the pump's slope.
     - Rows limit_held_current, limit_held_low, limit_held_high,
       limit_held_ripple, limit_exit_recovery and limit_exit_peak on
       ``ldo_limit_exit`` at every corner; restart_inrush on ``ldo_restart``.
       CI run: a held current of 37.6 to 42.0 mA, never under 35.8 mA, with 3.4 to 4.4 % ripple, and recovery in 16.5 to 26.2 us at tt, ss_cold and ff_hot. ``make crossings``: a held current of 33.2
       to 44.0 mA with at most 4.8 % ripple at the six crossings. The
       restart reads 33.0 mA at tt (CI run), open in ``signoff/pending``.
   * - 38
     - The counted ramp's slope window is narrow once the hand-over from the
       ramp to REF, the flag, the bleeder and the ramp's steps are counted.
     - critical
     - Bleeder gated on the ramp passing mid-supply, two smoothing sections,
       and a pair past REF that speeds the ramp as its share of the first
       stage falls in the hand-over, then takes it on to VIN.
     - ``ldo_cal`` enable and inrush at every corner and crossing.
       CI run: enable 73.4 to 85.3 us. ``make crossings``: 72.3 to 85.8 us.
       ``make mismatch``: 72.2 to 85.5 us on six draws each at ss_cold and
       ff_hot.
   * - 39
     - Tracking through the stronger third input device aimed the loop about
       60 mV below the output, and a ramp that followed by one step a clock
       overshot on exit.
     - critical
     - The third input is a copy of the reference-side composite (M1, M2, M3
       and R in its own well), and the tracker holds the ramp about 40 mV
       above the tap continuously.
     - ``ldo_limit_exit`` rows at every corner. CI run: exit peak
       0.8476 to 0.8488 V. ``make crossings``: 0.8468 to 0.8489 V where the run was
       read.
   * - 40
     - A ramp ending near REF left the third device carrying about 6.6 %
       at 105 C, 4.6 to 7.3 mV at the output.
     - major
     - The ramp goes on to VIN once past REF, so the third input is off
       while regulating.
     - Row vout_error at ff_hot (CI run): 0.26 mV at 0.05 mA and 1.59 mV at 5 mA.

The clean-clone ``.ci/run`` of this edition took 67.8 minutes (4,070 s) on
8 cores, over the 30 minutes that CI aims at (row 28 above was the previous
edition's): 36.0 minutes of the specification's rows and 30.5 minutes of
planted faults. It ended SIGNOFF PASS for ea_core and limora_cold and
SIGNOFF OPEN for the regulator, with restart_inrush and the stopped tt draw
of vout_error_mismatch open in ``signoff/pending``.
