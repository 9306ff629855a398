Limora datasheet
================

Limora regulates 0.85 V for an RF rail from a 1.14 to 1.32 V input, at 0.05
to 5 mA, from -40 to 105 C, on IHP SG13G2. It needs an external 0.5 V
reference behind 10 kOhm, a 2 MHz clock, an enable, and a 1 uF output
capacitor with 20 to 200 mOhm of ESR. At every enable it calibrates the
offset of its error amplifier before it releases the output.

The figures below come from ``signoff run signoff/limora.toml`` at the
corners tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C, passives and bipolars wcs)
and ff_hot (1.32 V, 105 C, bcs). In that run ea_core is simulated from its
drawn layout, extracted by Magic (capacitance only), and every other block
from its schematic with estimated wire loads. Figures marked schematic come
from design runs with ea_core's schematic. No figure comes from a model yet.
Where a figure is the worst over corners, loads and ESRs, its case is named.

Pins
----

The analog level is the subcircuit ``ldo_analog`` in ``spice/ldo.spice``;
the calibration logic (``cal_fsm``) connects to its digital pins.

=========== ========= =====================================================
Pin         Direction Function
=========== ========= =====================================================
vin         supply    input, 1.14 to 1.32 V, also the logic supply
vss         supply    ground and substrate
ref         input     0.5 V reference, from a 10 kOhm source
vout        output    regulated output, to the 1 uF capacitor and the load
sense       input     top of the feedback divider, tied to vout at the load
en          input     enable, active high
clk         input     2 MHz clock for the calibration logic
cal_d       input     from the logic: calibration, pass device held off
start_d     input     from the logic: start-up ramp, output bleeder on
cmp_clk_d   input     from the logic: comparator strobe
t0_d..t4_d  input     from the logic: trim code
en_b, clk_b output    buffered enable and clock to the logic
bias_ok     output    bias running and input branch with headroom
cmp         output    comparator decision, 1 when out1 is above mir
=========== ========= =====================================================

Electrical characteristics
--------------------------

ea_core extracted, the rest schematic, from ``signoff run
signoff/limora.toml`` unless the case says otherwise.

=============================================== ============== ================= ===========================
Parameter                                       Limit          Worst             Case
=============================================== ============== ================= ===========================
Output error after calibration                  12 mV max      3.15 mV           ss_cold, 5 mA (``ldo_cal``)
Output error, 6 mismatch samples                12 mV max      4.63 mV           tt, 5 mA
Output drift, last two 10 us windows            0.25 mV max    0.008 mV          ff_hot, 0.05 mA
Enable to output within 1 %                     100 us max     61.4 us           ss_cold, 5 mA
Quiescent current                               200 uA max     151 uA            tt, 0.05 mA
Output noise, 10 Hz to 100 kHz                  35 uVrms max   26.4 uVrms        ff_hot, 5 mA (``noise``)
PSRR at 100 kHz                                 30 dB min      30.7 dB           ss_cold, 5 mA (``psrr``)
PSRR at 1 MHz (stretch)                         20 dB min      31.9 dB           tt, 5 mA
Phase margin, every 0 dB crossing               50 deg min     52.7 deg          ss_cold, 20 mOhm, 0.5 mA
Undershoot, 0.5 to 5 mA in 1 us                 10 mV max      1.86 mV           ff_hot, 20 mOhm
Bias start-up after enable, during a ramp       10 us max      3.44 us           ss_cold
Peak input current at start-up                  50 mA max      60.3 mA, open     ff_hot, both loads
Current limit, output at 0 V and 0.7 V          30 to 50 mA    28.4 to 93.6 mA   ss_cold 0.7 V, ff_hot 0 V
Output peak after leaving the current limit     0.8585 V max   0.8474 V          ff_hot (``ldo_limit_exit``)
=============================================== ============== ================= ===========================

The output noise at tt is 24.7 uVrms and at ss_cold 22.7 uVrms, so the
20 uVrms stretch is missed at every corner. The start-up peak and the current
limit stand open in ``signoff/pending`` with their figures.

Noise by device group, 10 Hz to 100 kHz at 5 mA (``make noise-breakdown``,
schematic, root sum of squares):

================================= ======= ======== ========
Group                             tt      ss_cold  ff_hot
================================= ======= ======== ========
Reference, 10 kOhm                7.0     6.3      7.9
Divider                           7.2     6.8      7.7
Input pair (M1)                   10.9    10.0     11.8
Self-cascode and well resistors   3.8     3.3      4.4
Mirror                            18.8    17.4     19.3
Tail                              1.7     1.1      3.0
Gain resistor and its switch      1.7     1.5      2.1
Trim DAC                          1.9     1.8      2.1
fb_select                         1.1     1.9      0.9
Bias                              2.6     2.8      2.7
Stage 2 and later                 3.1     2.4      4.8
Total (uVrms)                     24.8    22.9     26.5
================================= ======= ======== ========

The mirror dominates. One attempt at the stretch with a mirror of four times
the area is recorded in the design failure notes.

Input pair
----------

Each input composite drives its own n-well from the gate through a
self-cascode follower (M2, M3) and a 100 kOhm degeneration resistor, as in
"Improved dynamic threshold MOS transistor with a self-cascode subcircuit"
(section 3). The well sits below the tail by the self-cascode current times
the resistor. That forward bias lowers the threshold of M1, so the tail sits
lower than with each body on its source and gm per microampere rises. There
is no gate-body junction in the composite, so the current at the reference
pin is gate leakage and the wells' junction currents: 1.41 nA at ff_hot
(``op_window``), 14 uV across the 10 kOhm source.

``ea_ac`` compares the pair with the same pair with each body on its own
source (ea_core extracted, the rest schematic):

=========================================== ============ ============ ============
Figure (body drive against body on source)  tt           ss_cold      ff_hot
=========================================== ============ ============ ============
Forward bias of the wells                   98 mV        71 mV        132 mV
gm per microampere, one side (uS/uA)        16.3 / 14.2  22.5 / 19.9  12.0 / 10.2
Input noise, 10 Hz to 100 kHz (uVrms)       14.8 / 16.5  13.3 / 14.7  16.5 / 18.7
VIN minus tail (mV)                         297 / 279    180 / 169    487 / 460
=========================================== ============ ============ ============

The body drive gives 13 to 17 % more gm per microampere and 9 to 12 % less
input noise (rows body_drive_gm and body_drive_noise).

Start-up and calibration
------------------------

The logic holds calibration while en or bias_ok is low. bias_ok rises when
the bias core runs and a replica of the input branch carries 80 % of its
current, and falls when the replica can no longer carry 50 %, so a supply dip
that leaves the bias running keeps the trim code (``bias_startup``,
``ldo_cal_dip``).

============ =================== ==================== ==================
Corner       bias_ok rises (VIN) bias_ok falls (VIN)  Bias start-up
============ =================== ==================== ==================
tt           1.074 V             0.961 V              3.19 us
ss_cold      1.071 V             1.000 V              3.44 us
ff_hot       1.061 V             0.903 V              3.05 us
============ =================== ==================== ==================

The start-up time is the worst of four bias copies, enabled after a slow
(1 ms) and a fast (10 us) VIN ramp and part-way up each. At ss_cold and 5 mA a
dip of VIN to 1.08 V for 1 us keeps bias_ok high, keeps the code, and leaves
the output inside the 1 % band.

==================== ======================= ==============================================
Phase                Cycles at 2 MHz         Action
==================== ======================= ==============================================
reset                while en or bias_ok low cal = 1, start = 0, trim = 10000
sync and settle      2 + 8                   both amplifier inputs on REF
SAR, 5 bits          3 per bit               trial and settle (2), strobe (1), keep or clear
release              128                     cal = 0, start = 1, soft-start ramp, bleeder on
hold                 32                      start = 1, bleeder on
done                 from then on            start = 0, ready = 1, no toggling
==================== ======================= ==============================================

A higher code raises out1 against mir. The SAR clears a trial bit when the
comparator reads out1 above mir. While cal is high the gain resistor across
the load nodes is open, so the comparator reads stage 1 at a gain of 43 at
tt (40.7 at ff_hot, 46.6 at ss_cold), the lag network is open and its
capacitor held at mir, out2 is held at VIN, and a half-unit sink on out1
centres the search on the comparator's flip.

At release a soft start raises the loop's target from 0 V. A charge-sharing
pump, clocked at 2 MHz, moves a ramp node by a fixed capacitor ratio of its
distance to VIN at each clock, and a third input device on the reference side
of stage 1 takes the lower of the ramp and REF. The output therefore rises at
a slope set by the clock and a capacitor ratio, and the reference device
takes over without a step. Release lasts 128 cycles, longer than the slowest
ramp. The bleeder turns off over about 1 us at the end of the hold.

With en tied to VIN, both after a step to 0.9 V and a 1 V/ms ramp and after
a fast step, the output error after calibration is 1.86 mV (``ldo_cal_ramp``,
tt, 0.05 mA). After a 200 ns en-low
pulse at 0.05 mA the logic recalibrates and the output error is 1.86 mV
(``ldo_cal_glitch``, tt). A 5 Ohm short for 10 us at 5 mA drives the loop
into current limit, and the output returns at the soft-start slope without
overshoot, peaking at 0.847 V at every corner (``ldo_limit_exit``).

Offset before and after trim
----------------------------

``cal_offset`` places a 4 mV offset of either sign between the amplifier
inputs, lets the logic calibrate, and reads the offset left from out1 and the
regulating stage-1 gain. An open-loop copy in the same deck reads the trim
step and both gains (ea_core extracted, the rest schematic).

======== ============= ==== ========== =========== =========== ================
Corner   Offset before Code Trim step  Offset left Offset left Gain, cal / reg
======== ============= ==== ========== =========== =========== ================
tt       +4 mV         22   0.62 mV    +0.06 mV    0.09 LSB    42.9 / 10.1
tt       -4 mV         9    0.63 mV    -0.05 mV    0.09 LSB    42.9 / 10.1
ss_cold  +4 mV         24   0.48 mV    +0.06 mV    0.13 LSB    46.3 / 12.3
ss_cold  -4 mV         7    0.48 mV    -0.04 mV    0.09 LSB    46.3 / 12.3
ff_hot   +4 mV         20   0.84 mV    -0.23 mV    0.28 LSB    40.5 / 7.8
ff_hot   -4 mV         10   0.84 mV    -0.60 mV    0.72 LSB    40.5 / 7.8
======== ============= ==== ========== =========== =========== ================

Over six fixed-seed mismatch samples at each corner, with no bench offset,
the amplifier's own offset before trim (read at mid-scale before the first
strobe) ranged from -1.47 to +0.74 mV, and the offset left after trim from
-0.97 to +0.50 mV. The residual over one trim step plus 0.2 mV was at most
0.90, at ff_hot (row cal_residual).

``make offsets`` repeats ``cal_offset`` on 30 fixed-seed mismatch draws at
tt, and ``scripts/offsets.py`` prints both distributions and plots them.
Over those 30 draws (``make offsets``, ea_core extracted, the rest
schematic) the amplifier's offset before trim has a mean of +0.21 mV and a
sigma of 0.86 mV, and after trim a mean of -0.21 mV, a sigma of 0.25 mV and a
worst value of 0.66 mV.

.. figure:: plots/offsets.png

   Offset before and after trim, 30 draws at tt (``make offsets``).

Whole-circuit mismatch
----------------------

At tt and 5 mA, six fixed-seed samples of the whole circuit with the logic
give an output error after calibration of 2.3 to 4.6 mV (row
vout_error_mismatch, ``ldo_cal``, ea_core extracted). ``make mismatch`` runs
the same on six samples at ss_cold and at ff_hot. It was not run for this
edition of the datasheet, so no figure is given for those corners. At every
corner the calibration's residual under mismatch comes from ``cal_offset``
(above). The operating-point term is not yet run under mismatch.

Corners crossed
---------------

``make crossings`` runs each block's shortest bench once, outside CI, at the
crossings of the specification's ranges, with ea_core extracted and the rest
schematic: ss at 105 C and 1.14 V (ss_hot), ff at -40 C and 1.32 V
(ff_cold), ff at 105 C and 1.14 V (ff_hot_low), and passives against
transistors (ss_bcs: ss, -40 C, 1.14 V with bcs passives; ff_wcs: ff, 105 C,
1.32 V with wcs passives). The worst figure of each case is given.

=========================================== ========== ========== ========== ========== ==========
Figure                                      ss_hot     ff_cold    ff_hot_low ss_bcs     ff_wcs    
=========================================== ========== ========== ========== ========== ==========
Output noise (uVrms, 35 max)                28.7       21.1       26.6       22.6       26.6      
PSRR at 100 kHz (dB, 30 min)                26.0       43.6       29.9       23.6       44.1      
Phase margin, worst case (deg, 50 min)      52.9       8.6        57.6       52.9       49.9      
Undershoot (mV, 10 max)                     2.31       0.77       2.20       1.76       1.67      
Bias start-up (us, 10 max)                  3.50       2.87       3.32       3.45       2.88      
bias_ok rises at VIN (V, 1.11 max)          1.085      1.059      1.061      1.089      1.034     
VIN minus tail (mV, 120 min)                242        437        316        173        503       
out2 above its floor (mV, 50 min)           146.1      384.3      328.3      15.2       525.6     
Mirror saturation margin (mV, 50 min)       184        198        108        290        89        
Operating-point term (mV, 4 max)            5.91       0.33       4.38       4.52       0.78      
Pass leakage, gate at VIN (uA, 15 max)      0.422      0.00517    5.44       0.000112   5.64      
Offset left, 4 mV either way (LSB, 1 max)   0.57       0.05       0.72       0.76       0.51      
Trim unit (nA, 60 to 100)                   77.3       82.9       84.4       75.9       86.5      
Comparator decision (ns, 50 max)            5.5        1.8        3.7        5.4        2.5       
fb_select on-resistance (Ohm, 1000 max)     484        119        225        873        120       
Current limit (mA, 30 to 50)                43-48      48-54      88-99      27-32      63-68     
=========================================== ========== ========== ========== ========== ==========

The crossings found misses that are not mended yet, and each stands in
``signoff/pending``: PSRR at 100 kHz below 30 dB at ss_hot, ss_bcs and
ff_hot_low, the phase margin at ff_cold with 200 mOhm at 5 mA (the loop
crosses 0 dB at 5.1 MHz, near the 1 nH resonance) and at ff_wcs with
20 mOhm at 0.5 mA, the operating-point term above 4 mV at ss_hot, ss_bcs and
ff_hot_low, and out2 near its floor at ss_bcs. ``ea_ac``'s operating point
did not converge at ss_hot and ff_cold and was stopped after 13 minutes, and
at ff_hot_low and ss_bcs ``limit_stability`` found no limit loop to judge, so
those figures are missing from the table. Every other row holds at every
crossing.

Blocks
------

Figures from ``signoff run signoff/limora.toml`` (ea_core extracted, the
rest schematic).

================ ======================================= ===================================
Block            Figure                                  Value (tt; ss_cold to ff_hot)
================ ======================================= ===================================
bias             unit current (``bias_startup``)         4.97 uA; 3.35 to 7.45 uA
ea_core          transconductance (``ea_ac``)            0.235 mS; 0.207 to 0.265 mS
ea_core          stage-1 gain at 100 Hz, regulating      20.0 dB; 21.7 to 17.7 dB
ea_core          stage-1 gain during calibration         43.1; 46.6 to 40.7
ea_core          VIN minus tail (``op_window``)          297 mV; 180 to 488 mV
ea_core          forward bias of the wells               98 mV; 71 to 132 mV
ea_core          operating-point term at the output      2.0 mV at 5 mA; 2.5 mV worst
trim_dac         unit current at the load nodes          78.9 nA; 75.9 to 86.6 nA
trim_dac         worst step error                        0.007 LSB
comparator       decision at 1 mV (``comparator``)       2.2 to 3.4 ns; 5.4 ns worst
fb_select        on-resistance (``fb_select``)           254 Ohm; 873 Ohm at ss_cold
pass_device      leakage, gate at VIN (``op_window``)    5.6 uA at ff_hot
current_limit    loop margin (``limit_stability``)       88 deg; 108 to 125 deg
================ ======================================= ===================================

The kit's rppd shows 4kTR in .noise to within 0.01 % at the three corners
(``rppd_noise``), so the noise figures count the resistors' thermal noise.

Layout of ea_core
-----------------

ea_core is drawn by ``layout/ea_core.py`` (``make layout`` writes
``build/gds/ea_core.gds``), 177.3 um by 87.7 um (15,551 um2). The input
composites sit in four n-well islands in the order ref, fb, fb, ref, each
with half of its side's M1 (five 10 um by 3 um fingers), four fingers each of
M2 and M3, dummy fingers at both ends and its own ntap ring. The two islands
of a side are joined in metal to its well node, and so are the midpoints of
its self-cascode stacks. The tail sits in its own VIN well, the mirror is
interdigitated A B B A, and the two 100 kOhm well resistors are twenty
interleaved 38.5 um rppd segments each, with the gain resistor's five
segments beside them. Every row has dummies at both ends, and a substrate tie
ring surrounds the core.

``signoff run signoff/ea_core.toml`` gives zero errors in the kit's KLayout
DRC, an LVS match between Magic's extraction and the schematic, a match in the
kit's own KLayout LVS (row kit_lvs_match), the worst distance from N+ outside
a well to a substrate tie of 5.4 um against 20 um (LU.b, measured by
``layout/rules.py``), no space beside a wide line under the kit's wide-line
rule, and the locked noise row on the extracted netlist: 24.8, 22.9 and
26.5 uVrms at tt, ss_cold and ff_hot. Extraction adds 826 fF of wiring.

.. figure:: plots/ea_core_layout.png

   ea_core as drawn (``make layout-plot``).

Curves
------

.. figure:: plots/startup.png

   Enable, calibration and soft start at tt and 5 mA (``ldo_cal``, ea_core
   extracted).

.. figure:: plots/loop_gain.png

   Loop gain by Tian's method at tt (``stability``, ea_core extracted).

.. figure:: plots/psrr.png

   Supply rejection at tt and 5 mA (``psrr``, ea_core extracted).

.. figure:: plots/noise.png

   Output noise density at tt and 5 mA (``noise``, ea_core extracted, from
   .noise).

The plots are written by ``scripts/plot_datasheet.py`` from the run folders
of ``signoff run signoff/limora.toml``.
