Design failures
===============

Each entry is a design or bench failure met while the first whole circuit was
built, with its cause and the change that fixed it. Figures come from
schematic runs of the named bench, made with ``signoff sim`` while designing,
at the corner named.

Signal path
-----------

Resistive stage-2 load left a large output error
   A 50 kOhm load on stage 2 and 80 kOhm across the stage-1 load nodes held
   the loop gain near 150, but at ff_hot and 0.05 mA out1 fell to 0.17 V, the
   mirror left saturation, and the output sat 26 mV high before any trim.
   Stage 2 now has only its current-source load, so its gain is near 30, and
   the stage-1 gain is set by a 100 kOhm rhigh across out1 and mir.

Full two-stage gain oscillated at 5 mA
   With about 700 of amplifier gain the loop crossed 0 dB near 6 MHz at 5 mA,
   with negative phase margin. A lag network on out1 (27 kOhm and 13 pF to
   ground, zero near 450 kHz) keeps the DC gain for the output error and cuts
   the gain about three times above the zero.

Feed-forward capacitor lifted the high-ESR plateau
   A 5 pF capacitor across the upper divider raised the feedback factor from
   0.59 to 1 above 3 MHz, exactly where 200 mOhm of ESR holds the loop gain
   flat. It was removed, and the divider carries no capacitor.

Mirror flicker noise exceeded the noise limit
   With 8 um by 1 um mirror devices the output noise at tt was 36.9 uVrms,
   above the 35 uVrms limit, and the mirror's flicker noise dominated. The
   mirror is now 16 um by 2 um (and the stage-2 device 24 um by 2 um, to keep
   the current density matched), giving 24 uVrms. Devices of 4 um length
   reached 19 uVrms, but the extra out1 capacitance dropped the 200 mOhm,
   5 mA phase margin to 5 degrees.

Gate buffer at 40 uA gave too little margin with 200 mOhm of ESR
   The pass-gate pole sat near the crossing that 200 mOhm of ESR causes at
   5 mA, and the margin was 43 degrees at ss_cold. The buffer now runs at
   60 uA, and every case of the stability bench holds at least 50 degrees at
   the three corners.

Short pass device went into triode at ss_cold
   A 3000 um by 0.13 um pass device needed a gate so low at ss_cold and 5 mA
   that the loop gain fell to 42 dB and PSRR at 100 kHz to 17 dB. The pass
   device is now 6000 um by 0.25 um.

Current limit
-------------

Limit into the amplifier oscillated and limited late
   The plan's limit pulled out2 up, which must overcome a stage-2 device
   driven hard by a saturated stage 1. A first version took current from
   out1 instead. Its loop ran through both gain stages with no dominant
   pole, crossed 0 dB near 40 MHz with negative phase margin, and limited at
   59 mA at tt and 86 mA at ff_hot. The limit now clamps the pass gate
   directly, and the buffer's pull-down is limited to 120 uA, so in limit
   the gate is a high-impedance node whose capacitance is the dominant pole.
   The limit loop holds 88 to 147 degrees of margin. The limit still spreads
   from about 24 mA at ss_cold to 84 mA at ff_hot, because it follows the
   bias current, which spreads 2.2 to 1 over the corners.

Bias and trim
-------------

Core devices at 1 um length gave supply sensitivity
   The beta multiplier's current rose 7.4 % over 1.14 to 1.32 V from DIBL. At
   2 um length it rises about 6 %.

A resistor across the core diode widened the spread
   Tried as a CTAT term, it widened the corner spread and stopped the core at
   ss_cold. It was removed.

Wide core devices leaked with en low
   At ff_hot they leaked 2.4 uA and held pb 35 mV below VIN. A switch under
   the resistor, gated by en, stops it.

Flag gate drew crowbar current
   The headroom node tops out 0.3 V below VIN at ff_hot, so the NAND that
   reads it drew 0.9 uA. A weak pull-up brings it to 60 nA.

Single long DAC units lost current at low drain voltage
   A single long device lost 7 to 10 % of its current between 0.4 V and
   0.2 V of drain, even 20 um long. Each unit is now a self-cascode pair,
   which loses under 2 %.

DAC diode of 16 units gave a short unit
   The mirror output runs at a larger drain voltage, so 16 units gave 84 nA.
   17 units give 79 nA.

DAC of 122 devices doubled the whole-circuit run time
   Each unit as its own pair of instances made the DAC 122 of the circuit's
   218 transistors, and the whole-circuit transient twice as slow. Each bit
   is now one instance of 2^k unit fingers. The kit scales mismatch with
   total gate area, so a bit spreads as its units would.

Release kicked the bias lines and reset the calibration
   In the first mismatch sample at tt the regulator never started. When
   the FSM released the pass gate, the gate buffer's pull-down limit and the
   current-limit reference swung their drains, and their gate capacitance
   kicked nb up by 90 mV for a few ns. The bias_ok replica sink, fed from nb,
   then pulled the flag low for 7 ns, which reset the FSM into calibration,
   and the cycle repeated every 15 us. nb and pb now carry about 3 pF of
   MOS decoupling each, and the flag is filtered over about 100 ns.

Lag switch cost phase margin
   Opening the lag network during calibration put the switch's resistance in
   series with the lag resistor, and the margin at ff_hot, 20 mOhm and 5 mA
   fell to 49.5 degrees. A wider switch and a 26 kOhm resistor bring it to
   55.7 degrees.

Calibration logic
-----------------

Initial value raised no reset event
   A declared initial value on en created no event in Icarus, so the
   asynchronous reset did not fire before the first clock. The bench drives
   en and bias_ok from x to 0 at time zero.

Reset test could not catch a missing reset
   The case default branch cleared the unknown state in simulation. The test
   now asserts reset before any clock edge, and a copy with ready's reset
   removed gives 66 unknown outputs.

Co-simulation path inside a cell file
   $ROOT inside a listed cell's file is not substituted, so ngspice opened
   a lower-case path that does not exist. The d_cosim model line is in the
   deck.

A second analysis restarts the co-simulation
   A .tran plus a run in .control started the Icarus image twice, and the
   second start found no ports. Every deck with the logic runs one analysis.

Benches
-------

Comparison operators in the control language
   ``>`` and ``<`` in a ``let`` line are read as output redirection, which
   voided the run. The decks use gt, lt, ge and le.

Deck parameters are not vectors
   ``.param`` values cannot be read in ``.control``. The load current is read
   from a 0 V source in series with the load, and the supply from v(vin).

Input selection and comparator
------------------------------

Reference switch too resistive at ss_cold
   At 0.5 V and cold the PMOS of the transmission gate is nearly off, and the
   first cut had 961 Ohm. A 12 um by 0.13 um NMOS with a 6 um PMOS gives
   873 Ohm. The shortest length gives the least leakage for its conductance
   in this kit.

Open divider switch leaks at ff_hot
   During calibration, with the tap at 0 V, the open switch draws 32 nA at
   ff_hot, about 0.3 mV common to both inputs on the 10 kOhm reference and
   4 uV across the closed switch. It is accepted and held by the row
   fb_select_leakage. In regulation the open switch draws 0.14 nA.

Comparator kickback
   2 um by 0.5 um input devices kicked 18.8 mV differential and 85 mV common
   mode onto 100 kOhm with 50 fF. 1 um by 0.5 um devices give a 10 mV peak
   that decays in about 6 ns and is under 0.1 uV at the next strobe.

Comparator offset under mismatch exceeds the plan's line
   Ten fixed-seed samples at tt ranged from -11.2 to +8.2 mV (about 6 mV
   sigma), set by the small input pair. Divided by the stage-1 gain of 9, it
   added about 0.7 mV sigma at the amplifier input. Larger input devices
   would multiply the kickback, so the gain resistor is now opened during
   calibration instead (see below), and the offset is divided by 41 to 47.

Comparator bench found no resolution time under mismatch
   The 1 mV overdrive was applied around zero rather than around the offset,
   on a second instance with its own draw. One instance now resolves
   plus and minus 1 mV around its bisected offset.

rppd noise bench did not run
   The .noise input source had no AC value, and the save list dropped the
   noise vectors. The source now carries ac 1 and the save list names
   onoise_spectrum and onoise_total. The kit's rppd then shows 4kTR within
   0.01 % at the three corners.

Calibration gain, body drive and stage 2
----------------------------------------

Figures in this section come from schematic runs of the named bench at the
corner named, made with ``signoff sim`` while designing.

Gain switch alone left too little calibration gain
   With the 16 um by 2 um mirror, opening the gain resistor gave a gain of
   29.4 at ff_hot (``cal_offset``). The mirror is now 8 um by 2 um (w/l of
   4), and the gain during calibration is 40.7 at ff_hot.

Wider self-cascode fingers lost the forward bias
   Raising the self-cascode current with 20 um fingers gave only 16 mV of
   forward bias at ss_cold, and a 40 um, two-finger M2 gave 5 mV once the
   well resistors were 100 kOhm (``op_window``). Eight 10 um fingers with
   100 kOhm give 71, 98 and 132 mV at ss_cold, tt and ff_hot.

Long mirror and stage 2 cost phase margin
   Mirror and stage-2 devices at 4 um length raised stage 2's gain at high
   frequency, and the margin fell to 7.5 degrees at tt, 200 mOhm and 5 mA
   (``stability``). Both are at 2 um again, and the lag network is 17 kOhm
   with 34 pF.

Stage 2 must share the mirror's length
   Stage 2 at 2 um against a mirror at 4 um put out1 68 mV below mir at
   ff_hot, so the term between the calibration point and the operating point
   was 15 mV at the output and the mirror kept 9 mV of saturation margin
   (``op_window``).

The search stopped below the flip
   At a calibration gain of 43 the search left 1.09 trim steps at -4 mV
   (``cal_offset``), because the comparator resolves the imbalance that the
   trial bit leaves, which sits half a step from the flip. A half-unit sink
   on out1 while cal is high, dumped to vin afterwards, centres the search,
   and the offset left is 0.09 step there.

Gain read before the larger lag network settled
   ``cal_offset`` read the regulating gain 2 us after its input step and got
   9.0 instead of 10.1. The real amplifier is now read 18 us after the step,
   and the open-loop copy holds its lag network open.

A larger lag capacitor cost the PSRR margin
   A 49 pF lag capacitor put the doublet's zero near 190 kHz and kept every
   stability case above 53 degrees, but PSRR at 100 kHz fell to 29.7 dB at
   ss_cold and 5 mA (``psrr``). With 34 pF the zero sits near 280 kHz, PSRR is
   30.7 dB and the worst margin 52.7 degrees. 26 pF gave 31.4 dB and 50.3
   degrees, and a 26 kOhm resistor with 13 pF gave 32.3 dB but 23 degrees at
   tt, 200 mOhm and 5 mA, where the ESR plateau crossed 0 dB near 4.6 MHz.

out2 sits on its floor at ss_cold
   At ss_cold and 5 mA out2 is 27 mV above its 0.1 V floor (``op_window``),
   against the 50 mV asked for. A 240 um follower in the gate buffer gave
   67 mV, but stage 2 then leaves triode there, and the loop gain on the
   200 mOhm ESR plateau reaches 0 dB near the 1 nH resonance, with -8 degrees
   of margin (160 and 200 um gave +8 and -3 degrees). The follower stays at
   100 um and the row stands open.

Soft start and current limit
----------------------------

Weak soft-start input gave an inrush burst
   The first ramp input device (20 um by 1 um) sat 68 mV above the feedback
   composite at equal current at tt (90 mV at ff_hot), so at release the loop
   asked for about 0.1 V at once and drew 51 mA at tt and 5 mA (``ldo_cal``).
   A 100 um by 0.5 um device trails the ramp by 29 to 41 mV.

Pump steps drew current bursts
   Each pump step moved the loop's target by about 15 mV every 500 ns, and the
   loop answered each with a burst up to the current limit, 62 mA at tt
   (``ldo_cal``). A 500 kOhm rhigh with 4 pF smooths the ramp. Its capacitor
   shares the pump charge, which first halved the slope (enable at 110 us at
   tt), so the sampling capacitor was doubled to 60 fF.

Back-off before smoothing relaxed
   The limiting flag pulled the ramp down at every burst, and the output
   stuck between 0.36 and 0.55 V in 50 mA pulses at tt. With the smoothing
   in place the back-off acts only in a real overload.

Operating point failed at ss_cold with the soft start
   The ramp and sampling nodes had only capacitors and gates when the clock
   stopped or the supply was zero, and a cross-coupled NOR phase generator
   stopped convergence. A 20 nA keeper from pb gives the ramp a DC level, the
   phases come from the clock and a delayed copy without a loop, and the
   whole-circuit decks start with uic from zero supply.

Leaving current limit overshot
   Without the back-off, a 5 Ohm short held for 10 us at tt overshot by
   +26.6 mV after it opened (``ldo_limit_exit``). With the back-off the output
   climbs back at the soft-start slope and peaks at 0.847 V at every corner.

Inrush still above 50 mA at ff_hot
   At ff_hot the loop's first turn-on, about 8 us after release, draws a
   61.8 mA burst at both loads, above the steady soft-start current of 35 to
   44 mA, and the limiting flag trips only near 63 mA there (``ldo_cal``).
   The limit's reference below, which no longer follows the bias current,
   caps it.

Current-limit reference from a gate-source voltage
   One attempt replaced part of the bias reference with a gate-source voltage
   over rppd. The voltage barely moves over the corners (0.411 V at ss_cold,
   0.376 V at ff_hot), and rppd's spread made the current larger at ff_hot,
   so the limit went from 24.5 mA (ss_cold, 0.7 V) to 75.1 mA (ff_hot, 0 V)
   (``limit_stability``). The reference went back to 28 bias units, and the
   limit spread from 28.4 to 93.6 mA until the reference below.

bias_ok had no hysteresis
   bias_ok fell at VIN of 1.089 V at ss_cold, so a dip to 1.08 V restarted the
   calibration. The headroom replica's sink is now 80 % of the replica current
   until bias_ok rises and 50 % after, and bias_ok rises at 1.071 V and falls
   at 1.000 V at ss_cold (``bias_startup``).

Current limit from the bias current
   The limit's reference was 28 bias units, and the bias unit spreads 4.99,
   3.36 and 7.46 uA over tt, ss_cold and ff_hot. The replica also read 1.03
   to 1.39 times the reference, because the clamp must overcome 7 to 93 uA
   of the buffer's pull-down through a 2 to 1 mirror whose turn-around PMOS
   ran out of headroom at ff_hot, so the limit spread from 28.4 to 93.6 mA
   (``limit_stability``). The reference is now a PMOS gate-source voltage
   across 45 kOhm of rppd, whose threshold falls where rppd falls, about
   10 uA at every corner, copied twelve to one. The clamp mirrors the excess
   four times over through a wider turn-around device. The limit reads 30.7
   to 44.1 mA, and the ff_hot start-up burst falls from 59.9 to 40.4 mA.

Limiting flag from the excess diode
   With the new clamp the flag's threshold had to fall to about 0.8 uA, since
   at ss_cold the clamp carries only 1.5 uA near the gate floor. The excess
   diode already leaks about 0.2 uA at ff_hot with 16.5 mA in the pass
   device, so the flag tripped at every soft-start burst and the back-off
   stalled the start, with the output at 0.53 V at 140 us (``ldo_cal``,
   ff_hot). The flag now compares a second replica with ten reference units
   and rises at about five sixths of the reference.

Reference moved off nb cost phase margin
   With the reference off nb, the margin at tt, 200 mOhm and 5 mA fell from
   62.6 to 45.1 degrees at an unchanged operating point. The loop gain there
   stays within 0.5 dB of 0 dB from 1 to 4 MHz, and a 0.4 dB rise moved the
   last crossing from 3.64 to 3.99 MHz. The old reference's channel coupled
   sense into nb, and the buffer's pull-down limit then trimmed the gate
   drive. A 0.25 pF capacitor from sense to nb restores 67.3 degrees
   (``stability``). MOS capacitance on nb or on the reference diode did not.

Smaller soft-start pump
   A 40 fF sampling capacitor (a ratio of 0.005) gave 37.9 and 37.6 mA of
   inrush at tt and ff_hot with enable at 71.5 and 76.7 us, but the ss_cold
   run then stopped at 52 us with a time step too small at the well pnp even
   with the trapezoidal rule. The pump stays at 60 fF, and the new limit
   alone caps the ff_hot burst.

Drawn core
----------

Kit LVS read an empty schematic
   The kit's LVS reader does not take kit devices as x-subcircuit calls with
   ``;`` comments, and reported a mismatch against an empty netlist. The LVS
   bench writes a copy with M and R elements and the comments cut.

Kit LVS lost nets on unequal resistor segments
   Twelve segments of 64.17 um for a 770 um resistor left tail, vss and the
   wells unmatched in the kit's LVS, with only a warning on the resistors.
   The segment counts now divide the lengths exactly (20 of 38.5 um, and 5 of
   29.4 um for the gain resistor).

Kit LVS matched devices of the wrong size
   With a 16 um by 4 um mirror drawn against an 8 um by 2 um schematic the
   kit's LVS still printed a match and only warned on the device pairs. The
   bench reads the LVS database and counts any pair that does not match
   cleanly, so that case gives kit_lvs_match = 0.

Magic lost the gain resistor's far end once
   One extraction found 13 nets against 12, though KLayout joined the
   resistor's end. The cause was not found. The next drawing matched, and a
   later drawing with vias back on the resistor heads matched too.

Operating point did not converge with the extracted core
   With the extracted core, op_window's operating point at ss_cold went
   through gmin and source stepping into a transient that had not finished
   after ten minutes, on singular matrices between the resistor segments'
   nodes of its amplifier copies. A 1e12 Ohm shunt at every node
   (``rshunt``) lets it converge in seconds, and the schematic gives the same
   figures with and without it. The mirror's saturation voltage is read on a
   copy of the device at the same gate voltage, because the extraction
   renumbers devices.

Whole-circuit transient stopped at the reference pin
   With ea_core extracted, the fifth mismatch sample of ``ldo_cal`` at tt and
   5 mA stopped at 56.5 us with a time step too small at node ref, where the
   reference pin had only the gates' capacitance behind its 10 kOhm source.
   The whole-circuit benches now give the pin 1 pF for its pad and wiring,
   and the six samples run through (2.3 to 4.6 mV of output error).

Slow supply ramp stopped under gear integration
   ``ldo_cal_ramp`` with en tied to VIN and a 1 V/ms ramp from 0.9 V stopped at
   284 us at tt with a time step too small, at the reference pin and then at
   the well pnp, with the pin capacitance in place or not, and at 276 us with
   a 1e12 Ohm shunt at every node. The deck integrates by the trapezoidal
   rule, and the run ends calibrated with 1.86 mV of output error.

Noise stretch
-------------

Attempt at 20 uVrms with a larger mirror
   The mirror is the largest noise group, 18.8 of 24.8 uVrms at tt and 5 mA
   (``make noise-breakdown``, schematic). One attempt kept its w/l of 4 at
   four times the area (16 um by 4 um, stage 2 at 20 um by 4 um to match).
   Output noise fell to 19.0, 17.5 and 20.6 uVrms at tt, ss_cold and ff_hot,
   so the stretch was still missed at ff_hot, and the phase margin at tt,
   200 mOhm and 5 mA fell to 30.3 degrees, with the ESR plateau crossing
   0 dB at 3.9 MHz (``noise`` and ``stability``, schematic). It was not
   adopted, and the drawn core keeps the 8 um by 2 um mirror.

Loop model
----------

Figures in this section come from ``model_psrr`` runs (the model against the
whole circuit with ea_core extracted) at the corner named.

A supply path through stage 1 was missing
   With only stage 2's share of VIN at the pass gate, the model gave 53.3 dB
   of PSRR at 100 kHz at tt against 37.7 dB on transistors. Stage 1's load
   nodes move with VIN by about 6 mV/V referred to its input, and stage 2's
   gain of 14 to 30 puts that on the gate against stage 2's own share. The
   model carries stage 1's share referred to its input, with a zero, fitted
   from the stage-1 block bench with VIN driven.

A tanh limit flattened the pass device's gm
   The pass current's limit, a tanh centred on half the limit, had a slope of
   0.3 at 5 mA, so the model's gm was 0.3 of the device's. A smooth clamp
   between zero and the limit keeps a slope of at least 0.998 at 5 mA.

Soft-start node without a conductance
   The ramp's slope saturates at the first Newton step and left its node
   singular. It has a 1 nS leak.

One-pole fit of the share ran away
   A fit up to 1 MHz sent the share's pole to about 1e85 Hz, since the gate
   follower peaks near 4 MHz. The share is fitted up to 300 kHz and added
   after the buffer pole, so the model departs from the transistors above
   about 2 MHz (38.5 against 50.6 dB at 10 MHz at tt).

Reference noise counted twice
   The model's ref input is high impedance, so the 10 kOhm source's whole
   noise reached it on top of stage 1's input noise, which already holds it
   (26.2 against 24.7 uVrms at tt). The model deck drives ref directly.

The model's calibration nulled in the control language
   A nulling loop written in ngspice's control language kept its state in
   vectors that each op discards with its plot, so it never ended and grew to
   430 MB. ``model_cal`` drives ngspice in pipe mode from Python and finds
   each balance from a DC sweep of a floating current into fb, with a wider
   second sweep if the first misses.

A secant search diverged on a slipped DAC
   With the load nodes at a rail, a secant step pushed the injected current
   toward kiloamperes and the operating point failed. The DC sweeps above
   replaced it, and the crossing finder must see exactly one falling zero.

First trim DAC slip was too weak to plant
   Bit 4's lower devices at 2 um instead of 8 um raised bit 4 only 1.76 times
   (the shorter device has the higher threshold in this kit), and the model's
   output error over six draws was 7.0 to 9.8 mV, inside the limit. The
   planted slip draws them at 128 um width instead of 32 um: bit 4 reads 4.7
   times its weight, and every one of 30 draws misses, at 34.6 to 40.7 mV.
   Swapping bit 4's steering switches would not be caught either: by hand,
   bit 4 set then equals bit 4 clear, so negative offsets still trim fully
   and positive ones keep 2 to 5 mV at the output.

Comparator ramp stopped on a slipped DAC
   On one draw with the slip, the comparator's ramp transient stopped with a
   time step too small at ref while about 70 uA was injected at fb. The
   comparator is measured at the code nearest balance, where the injection
   is small, and the transient is retried once at a relative tolerance of
   1e-3.

PSRR at the crossings
---------------------

Figures in this section come from ``signoff sim`` runs of ``psrr``,
``stability``, ``model_psrr`` and ``make crossings`` benches (ea_core
extracted, the rest schematic) at the corner named.

A ground-referenced stage 2 passed the load nodes' common mode
   The crossings gave 26.0, 23.6 and 29.9 dB of PSRR at 100 kHz at ss_hot,
   ss_bcs and ff_hot_low, against 30 dB. The loop model showed the PSRR
   already at its DC value there, and 100 times the loop gain in the model
   still gave only 27.4, 29.9 and 29.7 dB, so no lag or gain change could mend
   it. At 1.14 V the stage-1 tail source works with little headroom and
   moves both load nodes with VIN (out1 0.23 V/V and mir 0.20 V/V at ss_hot),
   and stage 2, an NMOS referenced to ground, amplified that common mode as
   signal. Stage 2's load now mirrors a sense device on mir, so it amplifies
   out1 against mir.

First mirrored load cost the margin at 200 mOhm
   With the load mirrored from mir (ratio 2, about 9 uA more) and the lag
   capacitor still to ground, PSRR at 100 kHz was 31.8 to 59.2 dB at every
   corner and crossing, but the margin at tt, 200 mOhm and 5 mA fell from
   62.6 to 31.7 degrees: the ESR plateau of the loop gain rose 1.6 dB and
   crossed 0 dB at 4.3 MHz.

Lag capacitor returned to mir
   Returning the lag capacitor (34 kOhm, 17 pF) to mir makes the doublet act
   on out1 against mir alone. The margin at tt, 200 mOhm and 5 mA came back
   only to 43.9 degrees. 25 kOhm with 18.5 pF gave 104.7 degrees there but
   47.2 and 49.5 degrees at 0.5 mA (ss_cold, tt). 30 kOhm with 17.5 pF holds
   at least 51.1 degrees at every point of the three corners, and the PSRR at
   100 kHz is 45.7, 37.3 and 49.8 dB at tt, ss_cold and ff_hot, 38.9, 31.2 and
   45.8 dB at ss_hot, ss_bcs and ff_hot_low. The operating-point term falls
   to 2.04 mV worst, and the output error at 5 mA to 1.69 mV at tt.

The loop model read out1 alone
   With this stage 2 the model of the previous edition gave 36.6 dB at tt
   against 45.7 dB on transistors. The model now carries stage 1 as out1
   minus mir, its common mode at mir with its own supply path, and stage 2's
   common-mode gain with a zero, fitted from a block bench that drives out1
   and mir together. It is within 0.26 dB of the transistors at every corner
   and crossing.

Share fit ran to an infinite pole
   At ss_cold and ss_bcs the gate's share of VIN leads in phase below 1 MHz,
   and a one-pole or a free pole-and-zero fit sent the pole to 1e49 Hz. The
   share now passes the buffer pole already fitted from stage 2, and only its
   gain and a zero are fitted, up to 1 MHz.

A singular-matrix warning stopped converged runs
   At ff_hot and ss_hot the stage-1 block deck prints a singular-matrix
   warning on its way to an operating point, and then completes gmin
   stepping. ``model_psrr`` fails a run on that warning only if no completed
   stepping follows it in the same stream.

Logic flow and run time
-----------------------

Hold repair ran out of buffers
   The first flow run stopped at clock-tree synthesis with RSZ-0060. Hold was
   -0.87 ns on register-to-register paths and 102 buffers left -0.30 ns,
   because the constraint's 1 ns clock uncertainty applied to hold as well and
   an ideal 10 ns clock transition was set. Setup now has 1 ns of uncertainty
   and hold 0.05 ns, no ideal clock transition is set, and every input is
   driven by a sg13g2_buf_1. Hold then needed one buffer (``fsm_flow``).

Whole-circuit runs took seven minutes each
   The CI run of the previous edition took 37 minutes on 8 cores, 244 CPU
   minutes in all, mostly in the decks with the logic. With any code model in
   a circuit, ngspice lowers the truncation-error tolerance of the whole
   circuit from 7 to 1 (``set xtrtol`` sets it back). At 7, ``ldo_cal`` at tt
   and 5 mA took 124 s instead of 435 s with the same output error (2.83 mV)
   and enable time (57.56 against 57.58 us), but at ss_cold and 5 mA, and on
   two of six mismatch samples at tt, it stopped with a time step too small
   at a well pnp of the input pair, also with the trapezoidal rule and with a
   20 ns step limit (3 also failed at ss_cold). The decks that place the whole
   regulator keep the tolerance of 1, except ``ldo_cal_ramp``, which
   integrates by the trapezoidal rule and ran both of its ramps at 7 (175 s
   instead of 600 s for the slow one, 1.86 mV either way). ``cal_offset``,
   which has no pnp, runs at 7, and reads its offset 14 us after its gain step
   instead of 24 us (the lag network settles within about 10 us at tt); one
   run took 54 s instead of 229 s with the same code and offset left.

Operating points of the extracted core stalled in two block decks
   ``ea_ac`` did not converge at ss_hot and ff_cold with the extracted core
   and was stopped after 13 minutes (``make crossings``), and ``trim_dac``
   spent 237 s at tt on its 64 operating points. Both now put a 1e12 Ohm
   shunt at every node, as ``op_window`` does: ``ea_ac`` converges at every
   crossing in seconds, and ``trim_dac`` at tt takes 16 s with the same unit
   current (78.885 nA) and step error.

Dip deck stopped at ss_cold
   With the stage 2 and current limit of this edition, ``ldo_cal_dip`` at
   ss_cold stopped 17 us after the dip with a time step too small at a well
   pnp, by gear integration, and at 83 us by the trapezoidal rule alone. The
   deck integrates by the trapezoidal rule with a 1e12 Ohm shunt at every
   node, and the dip keeps the code with the output 4.65 mV low at most.

A faulted draw stopped model_cal's wide sweep
   With the slipped trim DAC planted, one of 30 draws needed the wide
   injection sweep, whose far end (400 uA at fb) did not converge, so the row
   erred instead of failing and the fault was not caught. The wide sweep now
   walks outward from the balance side in 80 uA pieces, each starting where
   the last one converged, and every draw of the fault misses at 30.9 to
   36.8 mV.

CI ran over 30 minutes
   With the faults above fixed, ``.ci/run`` on a clean clone took 31.0
   minutes on 8 cores (190 CPU minutes): 21.8 minutes of rows, the longest
   project transients starting only after the specification's rows, and
   8.8 minutes of faults, in which the trim DAC fault reruns ``model_cal``
   on 30 draws two at a time. ``model_cal`` then read its balance on a 2 uA
   grid instead of 1 uA and its comparator over six strobes instead of
   eight, with the same codes and output errors to within 0.001 mV on six
   draws, which brought a draw from about 31 s to 20 s. The next clean-clone
   run took 30 minutes and 1 second (22.4 minutes of rows, 7.2 of faults),
   one second over the aim.

The loop rode on the shared bias line
   A 0.25 pF capacitor from the current limit's sense node into nb held
   62 degrees at tt, 200 mOhm and 5 mA. Removed, the margin fell to 44.5
   degrees at tt and 6.9 at ff_cold, because stage 2's gain on the ESR
   plateau rose to about 36 at ff_cold and the stage-2 output peaked with
   the gate follower. A network of 110 kOhm rppd and 60 pF from out2 to VIN
   now sets stage 2's gain above about 25 kHz as a transconductance from
   the bias times an rppd, and damps that peak. The stage-1 lag network moved
   from 30 kOhm and 17.5 pF (pole near 80 kHz) to 70 kOhm and 2.4 pF (pole
   near 0.4 MHz, zero near 0.9 MHz), so that no load crosses in its dip, and
   a 3.75 pF feedforward capacitor across the divider cancels the pole that
   the input pair's capacitance makes with its 10 kOhm near 4 MHz.

Two lag networks stacked at light load
   With the out2 network added and the old stage-1 doublet kept, the margin
   at 50 to 200 uA fell to 21.7 to 24.5 degrees. Without the stage-1 lag
   resistor the stage-1 pole landed near 5 MHz and ff_cold at 200 mOhm fell
   to 19 to 37 degrees. The lag network kept, moved to about 1 MHz, with the
   feedforward capacitor, gave at least 58.7 degrees at the nine corners.

Operating-point term over its limit after the follower was widened
   The wider gate follower read 5.09 mV at ff_hot and 0.05 mA, over 4 mV,
   because stage 2's gain device had 5 um fingers against the sense device's
   2.5 um, and the PMOS load left saturation with out2 at 0.97 V. Equal
   finger widths and a load three times wider brought it to 2.77 mV at most.

out2 near its floor
   out2 sat 15 mV above its 0.1 V floor at ss_bcs and 5 mA. A follower of
   200 um by 1 um raised out2 to 0.150 V, and 300 um by 1 um in 20 um fingers
   to 0.148 V. Fingers of 10 um have the lower threshold in this kit, and
   300 um by 0.5 um in 10 um fingers gave 0.182 V, which was kept.

The model's calibration error was the transistors' own
   ``model_cal`` took its regulation shift from fb minus ref of the whole
   regulator at code 16, and left the loop's parameters at their defaults.
   It now builds two block decks from ``ldo_analog`` itself, with the same
   instances in the same order so that each draw's mismatch lands on the
   same devices, and takes the shift, the trim weights, the calibration gain
   and the comparator offset from them. A first regulating sweep in the
   stage-1 deck, run after the calibration runs, landed in other DC
   solutions of stage 1 (wells 20 to 70 mV with the tail at 0.40 to 0.72 V)
   and read 3.07 mV against 1.69 mV from ``ldo_cal``. The regulating sweep
   moved to the stage-2 deck, every sweep starts three points early and
   refuses jumps, and the AC gain is checked against the DC slope.

The soft start was held by the flag, and the loop relaxed in overload
   The charge-sharing pump asked for 35 to 40 mA at start-up against a flag
   at 22 to 27 mA, and the flag's back-off pulled the ramp by pulses, so the
   loop relaxed at start-up and in current limit. The pump now stacks a
   78 fF capacitor, charged to a filtered copy of REF, on a follower of the
   ramp's step node each clock, so the slope is a capacitor ratio times REF
   and the clock. The flag acts on nothing. In overload a detector of out1
   far above mir arms a pair that pulls the ramp, only downward, to about
   40 mV above the tap, and the third input is a copy of the reference-side
   composite, so the loop aims at the output and the limit alone holds the
   current.

Overload tracking fired at release
   The loop saturates briefly while the pass device turns on after release,
   and with tracking armed from release on the detector pulled the ramp
   onto the tap: at ff_cold and 0.05 mA the output never rose, and at
   ss_cold and 5 mA it fell back to 0 V. Tracking is armed by a latch once
   the pump has stopped past REF, and cal disarms it.

The reference-side well pnp stopped the whole-circuit transients
   With the new stage 2 and soft start together, ``ldo_cal`` at ss_cold and
   5 mA stopped at 90 us, ``ldo_limit_exit`` at tt at 66.5 us, ``ldo_cal_dip``
   at 24.5 us and ``ldo_cal_ramp`` (step to 0.9 V) at 218 us, each with a
   time step too small at the reference-side well pnp, while the ramp's
   input takes the tail from the reference side. The trapezoidal rule with
   a 1e12 Ohm shunt at every node stopped as well (``ldo_cal`` at ss_cold,
   24.5 us). Gear integration with a 1e10 Ohm shunt ran ``ldo_cal``,
   ``ldo_restart`` and ``ldo_cal_ramp`` through, and the trapezoidal rule
   with a 1e10 Ohm shunt ran ``ldo_limit_exit`` and ``ldo_cal_dip``, where
   the other combination stopped (``ldo_cal_ramp`` by the trapezoidal rule
   at 277 us). 100 pA a volt is under 1 % of the smallest current that
   charges a node in these decks.

A faulted draw's comparator ramp sat far from balance
   With the slipped trim DAC planted, ``model_cal`` set the comparator's
   injection where the measured bit weights predicted the nearest code's
   balance. Bit 4's cascode leaves saturation at five times its current, so
   the bits no longer add, and on one draw of 30 the load nodes sat 40 to
   120 mV off balance, where one strobe decided high among lows and the
   bench stopped, so the fault went uncaught. The comparator is now held at
   the nearest code's own balance, found by a DC sweep about the predicted
   point; on the six CI draws at tt the codes and output errors are
   unchanged and the comparator offsets move by at most 0.3 mV.

``make demo`` refused its folder in CI
   ``.ci/run`` wrote the demo's log into the empty folder that it then gave
   ``make demo`` as the run folder, and signoff refuses a folder holding
   files that it did not write. The run now goes into a fresh subfolder.


The pass device drew a 35 mA spike at release
   About 90 ns after cal fell the input current rose to 34.8 mA at ss_cold
   (25.4 mA at tt) for about 100 ns, over the 30 mA start-up row. Release
   drops the stage-1 tail from the reference's level to the output's and
   moves fb from REF to the tap, and for about 150 ns out1 swung 0.25 V
   above mir. Let go at the same edge, out2 fell to 0.03 V and the gate fell
   0.6 V in 90 ns. Stage 2 now holds out2 at VIN for about a microsecond
   after release (1.2 us at ss_cold), until stage 1 has settled, and out2
   then leaves VIN at stage 2's own slew. The start's peak input current
   fell to 23.3 to 26.0 mA at tt, ss_cold and ff_hot at both loads
   (``signoff sim signoff/limora.toml ldo_cal``), with the arrival time
   unchanged to within 0.2 us.

A restart onto a loaded output still drew 33 mA
   With en low for 5 us after arrival, the second release meets an output
   at 0.76 V that its 5 mA load keeps pulling down. out2 leaves VIN only
   after release and takes about 3 us to reach the pass device's
   threshold, and meanwhile the output sags and the ramp, let go by its
   hold after 3 us, moves ahead of it. The loop then catches up in one
   burst of 33.0 mA at tt, with one rise of the flag. Stopping the pump
   while the ramp is held on the tap lowered the burst to 31.4 mA and a
   cold start at tt from 26.0 to 25.4 mA, but the whole circuit at ss_cold
   then stopped with a time step too small at 58.5 us, and it was not kept.
   The row stays open.

The reference-side well pnp stopped three mismatch draws at ss_cold
   ``make mismatch`` on the circuit with the release hold stopped on draws
   1, 3 and 5 at ss_cold (at 58.5, 2.7 and 42.5 us) with a time step too
   small at the reference-side well pnp, while the three other draws and
   every draw at ff_hot ran through. Ten times the iteration limit changed
   nothing. A gmin of 1e-10 S carried all three through and moved the
   nominal ss_cold run by 0.0001 mV in its error and 0.003 mA in its
   inrush, so ``ldo_cal`` now runs with it.

The overload deck stopped at the ss_bcs crossing
   ``ldo_limit_exit`` at ss_bcs stopped at 29.0 us, during the start, at the
   same pnp, with the trapezoidal rule at 5e-4 and a 1e10 Ohm shunt. A gmin
   of 1e-10 S moved the stop to 49.5 us, gear integration with a gmin of
   1e-10 S stopped at 25.0 us there and at 29.5 us at ss_cold, and ten times
   the iteration limit changed nothing. The trapezoidal rule with a 1e9 Ohm
   shunt ran through.

The soft start's slope deck stopped at the bias block's enable
   The deck that measures the soft start's slope for the loop model, the
   soft start alone with its bias, stopped with a time step too small at
   the bias block's enable inverter under gear integration, at tt on one
   draw with a 1e10 Ohm shunt and at ss_cold without one. The trapezoidal
   rule ran through at tt, ss_cold and ff_hot (9.53, 8.66 and 9.08 V/ms).
   A first version placed the whole regulator and took 66 s of CPU a draw
   against 23 s for the soft start with its bias, and the two slopes
   agreed within 1.3 % at tt.

The dip and the fast supply step stopped after the release hold
   Run before CI on the circuit with out2 held after release,
   ``ldo_cal_dip`` at ss_cold stopped at 27.5 us at the reference-side well
   pnp (trapezoidal rule with a 1e10 Ohm shunt), and ``ldo_cal_ramp``'s fast
   step to 1.4 V at 18.0 us at the reference pin (gear with a 1e10 Ohm
   shunt). The dip deck now integrates as the overload deck does, by the
   trapezoidal rule at 5e-4 with a 1e9 Ohm shunt, and keeps its code with
   no recovery time, and the ramp deck adds a gmin of 1e-10 S, which gives
   the fast step's output error of 1.29 mV at code 15, the same as before
   the hold. These transients remain sensitive to the integration settings
   at the kit's pnp, whose base resistance changes law at a base current of
   1 fA.

One mismatch draw at tt stops at the well pnp
   In the CI run with the gmin, the third of ``ldo_cal``'s six draws at tt
   stopped at 47.5 us with a time step too small at the reference-side well
   pnp. Gear integration without the gmin stopped the same draw at 52.5 us,
   and the trapezoidal rule at 5e-4 with a 1e9 Ohm shunt carried it past
   that point but stopped the sixth draw at 23.0 us. No setting found here
   runs every whole-circuit transient through, and the row stands open for
   that draw.

CI ran over its 30-minute aim again
   The clean-clone ``.ci/run`` of this edition took 67.8 minutes (4,070 s) on 8 cores.
   The specification's rows took 36.0 minutes, in which ``ldo_cal`` runs
   take 9 to 12.5 minutes each with eight sharing the machine, ``ldo_restart``
   and ``ldo_cal_glitch`` about 13.5, the three ``ldo_limit_exit`` runs about
   11, and a ``model_cal`` draw about 1 minute with the soft start's slope
   deck in it. The planted trim DAC slip reruns ``model_cal`` on 30
   draws. No bench was shortened in this edition, and the time stands open
   in ``signoff/pending``.

The start at the ff_cold crossing peaked over 30 mA
   ``make crossings`` on the circuit with the release hold read 30.6 and
   30.7 mA at ff_cold (0.05 and 5 mA) against the project's 30 mA, 6.2 us
   after release. The pass device first conducts there, after out2 has come
   down from VIN, with the ramp already ahead of the output after its 3 us
   hold on the tap, and the loop catches up in one step. No fix is in this
   edition, and the row stands open.

The output still drifted at ss_hot and light load
   ``make crossings`` read 0.30 mV of drift over the last 10 us at ss_hot
   and 0.05 mA against 0.25 mV (0.20 and 0.23 mV at ff_hot_low and ff_wcs).
   The output peaks about 10 us after the bleeder turns off at ready and
   then falls slowly. Whether the third input's hand-over or the light-load
   loop sets that tail is not yet separated, and no fix is in this edition.

The current limit read 50.3 mA at the ss_bcs crossing
   ``limit_stability`` at ss_bcs read 50.3 mA with the output at 0 V,
   against the 30 to 50 mA window, where the limit's rppd reference sits at
   its bcs value and the transistors are slow and cold. The limit is
   unchanged in this edition and the row stands open.
