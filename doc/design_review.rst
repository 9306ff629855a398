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
     - ``op_window`` rows out2_floor, out2_ceiling, gate_floor and
       gate_ceiling at every corner, at 0.05 and 5 mA. ``ldo_cal`` at both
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
