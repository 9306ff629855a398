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
   adds about 0.7 mV sigma at the amplifier input. It stays open: larger
   input devices would multiply the kickback, and the whole-circuit mismatch
   row shows its effect on the output.

Comparator bench found no resolution time under mismatch
   The 1 mV overdrive was applied around zero rather than around the offset,
   on a second instance with its own draw. One instance now resolves
   plus and minus 1 mV around its bisected offset.

rppd noise bench did not run
   The .noise input source had no AC value, and the save list dropped the
   noise vectors. The source now carries ac 1 and the save list names
   onoise_spectrum and onoise_total. The kit's rppd then shows 4kTR within
   0.01 % at the three corners.
