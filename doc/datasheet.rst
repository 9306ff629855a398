Limora
======

Limora is a 0.85 V low-noise linear regulator for an RF rail, on IHP SG13G2
with sg13_lv devices. It regulates 0.05 to 5 mA from a 1.14 to 1.32 V input
over -40 to 105 C into an external 1 uF capacitor, from a 0.5 V reference
behind 10 kOhm. At every enable a 5-bit calibration, clocked at 2 MHz, trims
the offset of its error amplifier before the output is released.

Design
------

The error amplifier's first stage (ea_core) is a PMOS pair whose devices are
dynamic-threshold composites: each drives its own n-well from the gate
through a self-cascode follower and a 100 kOhm degeneration resistor, as in
"Improved dynamic threshold MOS transistor with a self-cascode subcircuit"
(section 3). It loads into an NMOS mirror with a 100 kOhm gain resistor
across the load nodes out1 and mir. A current DAC (trim_dac, 5 bits of about
79 nA a unit) steers current between the two load nodes. The second stage
(ea_stage2) is an NMOS common source whose PMOS load mirrors a sense device
on mir, so that it amplifies out1 against mir and rejects the load nodes'
common mode. Above about 25 kHz its gain is set by 110 kOhm of rppd in series
with 60 pF from out2 to VIN, a transconductance drawn from the rppd bias
times an rppd, so the gain spreads little over the corners and the node does
not peak with the gate follower. A lag network of 70 kOhm and 2.4 pF between
the load nodes halves stage 1's gain above about 1 MHz. Stage 2 holds out2
at VIN during calibration and for about a microsecond after it, until stage
1 has settled from release. A PMOS source
follower (gate_buffer) drives the gate of the 6000 um by 0.25 um PMOS pass
device. The divider (rppd, 0.5 V at its tap for 0.85 V, with 3.75 pF across
its upper part) closes the loop through fb_select, which puts both amplifier
inputs on REF while the logic calibrates. current_limit clamps the pass
gate from a replica with a reference taken from a gate-source voltage over
rppd, soft_start raises the loop's target on a clocked linear ramp at
start-up and holds it near the output in an overload, the bleeder draws
1 mA from the output once the ramp is past REF, and the bias block provides
the currents and the bias_ok flag.

During calibration the pass device is off, both inputs sit on REF, the gain
resistor is open so that stage 1 reads at a gain of about 43, and a clocked
comparator compares out1 with mir. The logic (cal_fsm) runs a successive
approximation on the trim code, then releases the loop onto a soft-start
ramp.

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

Operating conditions
--------------------

=============================== ==================== ====================================
Condition                       Range                Note
=============================== ==================== ====================================
VIN                             1.14 to 1.32 V       also the logic supply
Temperature                     -40 to 105 C
Load current                    0.05 to 5 mA
Output capacitor                1 uF                 20 to 200 mOhm ESR, 1 nH ESL
REF                             0.5 V                through 10 kOhm, 1 pF at the pin
Clock                           2 MHz                runs while en is high
=============================== ==================== ====================================

Every figure below is from one of three views, named beside it: extracted
(ea_core from its drawn layout, extracted by Magic with capacitance only, and
every other block from its schematic with estimated wire loads, which is how
``signoff run signoff/limora.toml`` simulates the regulator), schematic
(every block from its schematic), or model (the Verilog-A loop model). The
corners are tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C, passives and bipolars
wcs) and ff_hot (1.32 V, 105 C, bcs).

Electrical characteristics
--------------------------

Minimum, typical (tt) and maximum over the corners tt, ss_cold and ff_hot,
and over the loads, ESRs and other points that each bench runs, from the CI
run of ``signoff run signoff/limora.toml`` (``.ci/run`` on a clean clone of
this edition). A typical value with two figures spans the points run at tt.

============================================ ======== ============= ======== =========== ===========================
Parameter                                    Min      Typ           Max      Limit       Bench, view
============================================ ======== ============= ======== =========== ===========================
Output error after calibration (mV)          0.26     1.29-2.32     2.62     12 max      ldo_cal, extracted
Same, 5 of 6 samples at tt, 5 mA (mV)        1.52     -             2.56     12 max      ldo_cal, extracted
Same, 30 mismatch draws at tt, 5 mA (mV)     0.88     -             3.58     12 max      model_cal, model
Output drift over the last 10 us (mV)        0.0016   0.0030-0.1247 0.2058   0.25 max    ldo_cal, extracted
Enable to within 1 % (us)                    73.4     79.0-79.2     85.3     100 max     ldo_cal, extracted
Quiescent current at tt, 0.05 mA (uA)        166      166           166      200 max     ldo_cal, extracted
Output noise, 10 Hz to 100 kHz (uVrms)       22.9     25.3          27.5     35 max      noise, extracted
PSRR at 100 kHz, 5 mA (dB)                   45.4     47.6          49.7     30 min      psrr, extracted
PSRR at 1 MHz, 5 mA (dB)                     35.8     36.0          37.7     20 min      psrr, extracted
Model less transistors, PSRR 100 kHz (dB)    0.007    0.247         0.466    3 max       model_psrr, model
Phase margin, every crossing (deg)           60.3     63.4-103.5    103.5    50 min      stability, extracted
Undershoot, 0.5 to 5 mA in 1 us (mV)         1.37     1.53-1.70     2.34     10 max      load_step, extracted
Bias start-up after enable (us)              3.05     3.19          3.44     10 max      bias_startup, extracted
bias_ok rises at VIN (V)                     1.061    1.074         1.074    1.11 max    bias_startup, extracted
bias_ok hysteresis (mV)                      71       113           158      50 min      bias_startup, extracted
Peak input current at start-up (mA)          23.3     25.8-26.0     26.0     30 max      ldo_cal, extracted
Flag rises during the start                  0        0             0        0 max       ldo_cal, extracted
Largest fall during the start (mV)           0.0014   0.0014-0.0015 0.0017   1 max       ldo_cal, extracted
Current limit, vout at 0 and 0.7 V (mA)      36.8     38.8-43.6     44.2     30 to 50    limit_stability, extracted
Held current in a 5 Ohm short (mA)           37.6     40.2          42.0     30 to 50    ldo_limit_exit, extracted
Held current's ripple (%)                    3.4      4.1           4.4      20 max      ldo_limit_exit, extracted
Recovery after the short (us)                16.5     20.5          26.2     60 max      ldo_limit_exit, extracted
Output peak leaving the limit (V)            0.8476   0.8479        0.8488   0.8585 max  ldo_limit_exit, extracted
Restart onto a charged output, tt (mA)       33.0     33.0          33.0     30 max      ldo_restart, extracted
Error after a supply ramp, tt (mV)           1.26     1.26-1.29     1.29     12 max      ldo_cal_ramp, extracted
Error after an en glitch, tt (mV)            1.15     1.15          1.15     12 max      ldo_cal_glitch, extracted
Recovery from a 1.08 V dip, ss_cold (us)     0        -             0        10 max      ldo_cal_dip, extracted
============================================ ======== ============= ======== =========== ===========================

The worst output error after calibration is at ss_cold and 5 mA. Over the
mismatch samples at tt and 5 mA the trim code moves from 11 to 16 with the
drawn offset. The third sample at tt stops at 47.5 us with a time step too
small at the reference-side well pnp, so the row reads no value there and
stands in ``signoff/pending``. Enable to within 1 % is longest at ss_cold
and 5 mA (85.3 us), and the start's peak input current is highest at tt
and 5 mA (26.0 mA). The output noise misses the 20 uVrms stretch at every
corner (22.9 to 27.5 uVrms). The restart onto a partly discharged output
draws 33.0 mA at tt, over the project's 30 mA row, which stands open.

Curves
------

.. figure:: plots/startup.png

   Enable, calibration and soft start with the trim code, at tt and 5 mA
   (``ldo_cal``, extracted).

.. figure:: plots/load_step.png

   Load step from 0.5 to 5 mA in 1 us at tt and 20 mOhm (``load_step``,
   extracted).

.. figure:: plots/loop_gain.png

   Loop gain by Tian's method at the point of least phase margin of each
   corner and crossing, over 0.05 to 5 mA and 20 to 200 mOhm (``make
   loop-gain``, extracted).

.. figure:: plots/psrr_model.png

   Supply rejection at 5 mA, transistors (extracted) and loop model, at the
   three corners (``make model-plots``, which runs ``model_psrr``).

.. figure:: plots/noise_model.png

   Output noise density at 5 mA, transistors (extracted, .noise) and loop
   model (``make model-plots``).

``scripts/plot_datasheet.py`` draws the start-up and load-step curves from
the run folders of the CI run of ``signoff run signoff/limora.toml``,
``scripts/plot_loop_gain.py`` the loop gains from ``make loop-gain``, and
``scripts/plot_model_psrr.py`` the model curves.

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
dip of VIN to 1.08 V for 1 us keeps bias_ok high, keeps the code, starts no
new calibration, and leaves the output inside the 1 % band, at lowest
3.03 mV below 0.85 V against 2.52 mV before the dip (``ldo_cal_dip``, CI
run).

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
tt (40.7 at ff_hot, 46.6 at ss_cold), the lag network is open with both
plates of its capacitor at mir, out2 is held at VIN, and a half-unit sink on out1
centres the search on the comparator's flip.

Release drops the stage-1 tail from the reference's level to the output's
and moves fb from REF to the tap, and for about 150 ns out1 swings far above
mir. Stage 2 therefore keeps out2 at VIN for about a microsecond after cal
falls (1.2 us at ss_cold), from a slow inverter of its own, and out2 then
leaves VIN at stage 2's own slew, so the loop turns the pass device on
along the ramp with no spike of input current.

At release a soft start raises the loop's target from the tap's level. A
third input on the reference side of stage 1, a copy of the reference-side
composite in its own well, takes the lower of a ramp and REF, so the loop
follows the ramp and REF takes over without a step. The ramp is a counted,
linear one. At each 2 MHz clock a 78 fF capacitor, charged to a filtered copy
of REF, is stacked on a follower of the ramp's step node and shares its
charge with 3 pF there, so every clock moves the same charge whatever the
ramp's level, and the slope is REF times the clock times a capacitor ratio,
9.48 to 9.67 V/ms at tt over the 30 draws of ``model_cal``'s slope deck (CI run, schematic). Two RC sections of 1.5 us smooth the steps. Once
the ramp passes REF a small pair adds a current that grows with its distance
past REF, which speeds the ramp as its share of stage 1 falls in the
hand-over, then takes it on to VIN, where the third input is off while
regulating. The input current stays under the current limit's flag through
the start at every corner and crossing, and the flag acts on nothing. The bleeder waits
for the ramp to pass mid-supply and turns on and off over about 1 us.
Release lasts 128 cycles and the hold 32 more.

In an overload the current limit alone holds the pass current. When out1
sits far above mir, a small pair flags the first stage as saturated, and a
second pair pulls the ramp down, continuously and only downward, until it
sits about 40 mV above the tap. The loop then still asks for more than the
limit gives, so the pass device stays on, and when the overload ends the
output climbs back at the pump's slope.

With en tied to VIN, after a step to 0.9 V and a 1 V/ms ramp and after a
fast step, the output error after calibration is 1.26 and 1.29 mV
(``ldo_cal_ramp``, tt, 0.05 mA, CI run, extracted). After a 200 ns en-low pulse at 0.05 mA the
logic recalibrates and the output error is 1.15 mV (``ldo_cal_glitch``,
tt, CI run, extracted). A 5 Ohm short for 10 us at 5 mA drives the loop into current limit,
which alone holds the input current, and the output returns at the
soft-start slope without overshoot (``ldo_limit_exit``, CI run, extracted):

======== ============ =========== ======== ============ ===========
Corner   Held current Lowest      Ripple   Recovery     Exit peak
======== ============ =========== ======== ============ ===========
tt       40.2 mA      38.4 mA     4.1 %    20.5 us      0.8479 V
ss_cold  37.6 mA      35.8 mA     4.4 %    16.5 us      0.8476 V
ff_hot   42.0 mA      40.5 mA     3.4 %    26.2 us      0.8488 V
======== ============ =========== ======== ============ ===========

With en low for 5 us after arrival, the restart onto the partly
discharged output draws 33.0 mA with one rise of the flag (``ldo_restart``, tt, CI run, extracted), over
the 30 mA row, which stands open.

Calibration logic
-----------------

``rtl/cal_fsm.sv`` is synthesisable SystemVerilog. It runs from VIN on the
2 MHz clock and is reset asynchronously while en or bias_ok is low.

=========== ========= ===== ==================================================
Port        Direction Width Function
=========== ========= ===== ==================================================
clk         input     1     2 MHz clock
en          input     1     enable, low resets
bias_ok     input     1     bias running with headroom, low resets
cmp         input     1     comparator decision, 1 when out1 is above mir
cal         output    1     calibration, pass device off and both inputs on REF
start       output    1     soft start running, bleeder on
cmp_clk     output    1     comparator strobe
trim        output    5     trim code, 10000 at reset
ready       output    1     start-up sequence over
=========== ========= ===== ==================================================

========= ===================================== ==============================
State     Leaves                                Outputs on entry
========= ===================================== ==============================
SETTLE    after 8 cycles                        cal = 1, trim = 10000
SAR       after the fifth bit's decision        cmp_clk high in each bit's
                                                third cycle
RELEASE   after 128 cycles                      cal = 0, start = 1
HOLD      after 32 cycles                       start stays 1
DONE      only by reset                         start = 0, ready = 1
========= ===================================== ==============================

Offset before and after trim
----------------------------

``cal_offset`` places a 4 mV offset of either sign between the amplifier
inputs, lets the logic calibrate, and reads the offset left from out1 and the
regulating stage-1 gain. An open-loop copy in the same deck reads the trim
step and both gains (CI run, extracted).

======== ============= ==== ========== =========== =========== ================
Corner   Offset before Code Trim step  Offset left Offset left Gain, cal / reg
======== ============= ==== ========== =========== =========== ================
tt       +4 mV         22   0.62 mV    +0.06 mV    0.09 LSB    42.9 / 10.1
tt       -4 mV         9    0.62 mV    -0.05 mV    0.09 LSB    42.9 / 10.1
ss_cold  +4 mV         24   0.48 mV    +0.06 mV    0.13 LSB    46.3 / 12.3
ss_cold  -4 mV         7    0.48 mV    -0.04 mV    0.09 LSB    46.3 / 12.3
ff_hot   +4 mV         20   0.84 mV    -0.23 mV    0.28 LSB    40.5 / 7.8
ff_hot   -4 mV         10   0.84 mV    -0.60 mV    0.72 LSB    40.5 / 7.8
======== ============= ==== ========== =========== =========== ================

Over six fixed-seed mismatch samples at each corner, with no bench offset,
the amplifier's own offset before trim (read at mid-scale before the first
strobe) ranged from -1.52 to +0.74 mV, and the offset left after trim from
-0.97 to +0.50 mV. The residual over one trim step plus 0.2 mV was at most
0.94, at ff_hot (row cal_residual, CI run).

``make offsets`` repeats ``cal_offset`` on 30 fixed-seed mismatch draws at
tt, and ``scripts/offsets.py`` prints both distributions and plots them. On
this circuit the amplifier's offset before trim had a mean of +0.19 mV and
a sigma of 0.85 mV, and after trim a mean of -0.23 mV, a sigma of 0.23 mV
and a worst value of 0.66 mV.

.. figure:: plots/offsets.png

   Offset before and after trim, 30 draws at tt (``make offsets``,
   extracted).

Whole-circuit mismatch
----------------------

At tt and 5 mA, six fixed-seed samples of the whole circuit with the logic
give an output error after calibration of 1.52 to 2.56 mV on five of the six draws (row vout_error_mismatch,
``ldo_cal``, CI run, extracted). ``model_cal`` builds the block decks of the
same draws and repeats the calibration on the loop model (next section), so
the two can be compared draw by draw:

===== ============= ============== =========== ================ =============
Draw  Drawn offset  Code, ldo_cal  Code, model Error, ldo_cal   Error, model
===== ============= ============== =========== ================ =============
1     +0.72 mV      15             15          1.517 mV         1.525 mV
2     +1.67 mV      12             12          2.239 mV         2.254 mV
3     -0.42 mV      stopped        16          stopped          2.233 mV
4     -0.18 mV      16             16          2.558 mV         2.576 mV
5     +0.12 mV      16             16          1.987 mV         2.005 mV
6     +2.67 mV      11             11          2.466 mV         2.483 mV
===== ============= ============== =========== ================ =============

The codes agree on the five draws that ran through, and the model reads
0.008 to 0.018 mV above the transistors. The comparison shows that the
block decks find each draw's offset, bit weights and comparator offset
well enough to choose the same code, and that the model's regulation shift
from the block decks agrees with the whole circuit's to within 0.02 mV. It
does not test the model's start-up waveform against the transistors, nor
draws at other corners.

``make mismatch`` runs ``ldo_cal`` on six samples at ss_cold and at ff_hot,
at 5 mA (``make mismatch``, extracted):

======== ================ ============= ================ ================
Corner   Output error     Trim codes    Enable           Peak input
======== ================ ============= ================ ================
ss_cold  1.64 to 3.11 mV  9 to 17       84.4 to 85.5 us  23.0 to 25.3 mA
ff_hot   0.81 to 3.32 mV  13 to 16      72.2 to 74.0 us  22.8 to 24.7 mA
======== ================ ============= ================ ================

No draw raises the current limit's flag during the start. The command
exits non-zero because ``--at iload=5m`` also places the quiescent-current
row, which the specification sets at 0.05 mA and tt, at 5 mA and ff_hot,
where the input current less the load reads 287 uA. At every corner the
calibration's residual under mismatch also comes from ``cal_offset``
(above).

Loop model
----------

``model/limora_loop.va`` is a Verilog-A model of the whole loop, compiled by
OpenVAF (``make model``) and loaded in every simulation. It uses
continuous-time constructs only. With e the input error, the loop reads:

=================== ============================================================
Part                Equation
=================== ============================================================
Input error         e = v_ramp + v_os + step (sum of u_k b_k - centre) + v_op - beta vout + share_in (1 + s/w_si) (vin - vnom) + v_n
Stage 1             v_d = a1 e / (1 + s/w_1), out1 minus mir
Common mode         v_c = share_cm (vin - vnom) / (1 + s/w_cm), at mir
Stage 2             v_2 = a2 (r + (1 - r) / (1 + s/w_lp)) v_d + a2_cm (1 + s/w_cz) v_c, with r = w_lp/w_lz
Gate                v_g = (vnom - v_sg,op - v_2 + share (1 + s/w_sz) (vin - vnom)) / (1 + s/w_buf)
Pass device         i = i_op + gm (v_sg - v_sg,op) + gds (v_ds - v_ds,op), between 0 and i_lim
Output              divider to ground, 1 mA bleeder while start, C with ESR and ESL
Calibration         out1 - mir = a1cal (v_os + trim), settling in tau_cal
Comparator          cmp high when out1 - mir + v_os,cmp > 0
=================== ============================================================

Here b_k are the trim bits, u_k their weights in units, v_ramp the soft
start's ramp toward REF, and v_n stage 1's input noise (white and flicker).
The pass device is off while cal is high or en is low.

No parameter is typed in, and no operating point of the whole regulator
enters the model. ``limora/loop.py`` builds two block decks from
``ldo_analog`` itself, with the same instances in the same order, so that
the kit's per-device mismatch falls on the same devices as in the
whole-circuit benches for the same seed. The stage-1 deck holds out2 and the
output, and gives a1, its pole, beta, the supply's path to out1 minus mir
and to mir, and the input noise. The stage-2 deck drives out1 and mir from
sources with the divider on its own source, finds where the output sits at
0.85 V, and gives a2, the lag network, stage 2's common-mode gain, the
buffer pole, the share of VIN at the gate, gm and gds. A third deck places
the soft start alone with its bias, the tap held at 0 V as in a start from
cold and stage 1's tail 0.45 V above the ramp as the loop holds it, lets cal
fall with the 2 MHz clock running, and gives the ramp's slope between 0.1
and 0.3 V as ramp_rate, on the scale of the tap and REF. ``fsm_bench`` runs
the model with its own values, a slope of 9.5 V/ms among them. ``model_psrr`` fits
the model from these decks at each corner and runs the transistor circuit's
PSRR and noise beside the model's, the whole regulator serving only as that
reference. ``model_cal`` uses the same decks on each mismatch draw: the
input offset at mid-scale and each bit's weight from the input at which
out1 equals mir, the calibration gain from the slope there, the comparator's
offset from strobed ramps, and the shift from calibration to regulation as
the divider ratio times the block output at code 16, less 0.5 V and the
calibration-state imbalance at code 16. It then runs the model with
``rtl/cal_fsm.sv`` through d_cosim for 140 us.

Agreement with the transistors at 100 kHz and 5 mA (``model_psrr``, in
``make model-plots``; transistors extracted):

====================================== ========= ========= =========
Figure                                 tt        ss_cold   ff_hot
====================================== ========= ========= =========
PSRR, transistors (dB)                 47.59     45.39     49.66
PSRR, model (dB)                       47.84     45.40     50.13
Difference (dB, row model_psrr)        0.25      0.01      0.47
PSRR, model without stage 2's share    38.96     38.59     37.93
Output noise, transistors (uVrms)      25.26     22.88     27.53
Output noise, model (uVrms)            24.34     22.34     25.62
====================================== ========= ========= =========

Without stage 2's share of VIN at the gate the model is 8.6, 6.8 and
11.7 dB off, which is why it is carried. At the six crossings the model is
within 0.74 dB (``make crossings``). Above about 2 MHz the model departs
from the transistors, since the gate follower peaks near 4 MHz and the
model has one pole for the buffer.

Parameters fitted by ``model_psrr`` (``make model-plots``):

==================================== ========== ========== ==========
Parameter                            tt         ss_cold    ff_hot
==================================== ========== ========== ==========
a1, stage 1                          10.17      12.41      7.81
Stage-1 pole (MHz)                   11.3       9.85       13.0
Lag pole / zero (kHz)                408 / 855  285 / 658  621 / 1172
a2, stage 2                          19.7       17.0       22.4
Stage 2's common-mode gain           0.60       0.24       0.72
Buffer pole (MHz)                    0.36       0.36       0.27
Share of VIN at the gate             0.795      0.701      0.925
Share's zero (MHz)                   0.33       0.30       0.26
Stage 1's supply path (mV/V)         0.41       0.94       0.20
Common mode at mir (V/V)             0.058      0.098      0.041
Pass device gm / gds (mS)            91.6/1.93  107/2.85   79.1/1.25
beta                                 0.5882     0.5882     0.5882
Input noise, white (nV/rtHz)         24.7       22.8       26.6
==================================== ========== ========== ==========

``model_cal`` ran on 30 fixed-seed draws at tt and 5 mA (CI run). The drawn
input offset spans -1.39 to +2.67 mV, the codes 11 to 18, and the model's
output error after calibration 0.88 to 3.58 mV, against the
specification's 12 mV. Each draw prints its trim step, each bit's weight in
steps, the calibration gain, the comparator's offset, the divider ratio,
the shift from calibration to regulation and the soft start's slope.

Logic bench and flow
--------------------

``fsm_bench`` runs ``rtl/cal_fsm.sv`` under Icarus through d_cosim against
the loop model, with its own offsets and loads, and checks each case against
its expected outcome: strobes at clock edges 12, 15, 18, 21 and 24, each one
cycle long; cal falling and start rising at edge 25; start falling and ready
rising at edge 185; the final code exactly the ideal code for the offset (0
or 31 beyond the range); no code change after release; no output at an
unknown level; every reset asynchronous. Where the comparator's threshold
falls within its switching edge of a code (0.024 steps), both codes beside
it are accepted, and one case sits there on purpose. A least significant
trim bit stuck at 0 fails 13 of the 27 cases (planted fault
fsm_trim_lsb_stuck). The model runs with a trim step of 0.64 mV and a
calibration gain of 33 here.

=============================== ================================================= ==========
Case                            Expected outcome                                  Result
=============================== ================================================= ==========
Offsets -25 to +25 mV (14)      codes 31 to 0, saturated beyond the trim range    14 pass
Offset +2.24 mV                 threshold on code 12, code 11 or 12               code 12
Comparator offset 18 mV         the code without it                               code 10
Comparator deciding late (2)    decision 420 ns after the strobe, exact codes     2 pass
en low 1 us in each phase (6)   restart, exact code, output regulated             6 pass
bias_ok low 2 us, regulating    restart with no unknown output, exact code        code 7
No arrival (output shorted)     release and hold end on their counts              edge 185
No clock                        cal stays high, pass device off, vout at 0 V      0.000 mV
=============================== ================================================= ==========

ready marks the end of the start-up sequence, not regulation: with the
output shorted it still rises after the release and hold counts.

``fsm_flow`` (``flow/fsm_flow.py``) takes the logic through the stock
OpenROAD flow for ihp-sg13g2, synthesised by Yosys with its built-in
read_slang, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners and a 2 MHz clock. OpenSTA then times the routed netlist with its
extracted parasitics, one corner's Liberty at a time, with a derate of 0.95
early and 1.05 late.

=================================== ==========
Figure (``fsm_flow``, CI run)       Value
=================================== ==========
Route violations                    0
Setup slack, slow corner            398.0 ns
Hold slack, slow corner             0.380 ns
Setup slack, fast corner            398.6 ns
Hold slack, fast corner             0.133 ns
=================================== ==========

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
source (CI run, extracted):

=========================================== ============ ============ ============
Figure (body drive against body on source)  tt           ss_cold      ff_hot
=========================================== ============ ============ ============
Forward bias of the wells                   98 mV        71 mV        132 mV
gm per microampere, one side (uS/uA)        16.3 / 14.2  22.5 / 19.9  12.0 / 10.2
Input noise, 10 Hz to 100 kHz (uVrms)       14.7 / 16.4  13.2 / 14.5  16.4 / 18.6
VIN minus tail (mV)                         297 / 279    180 / 169    487 / 460
=========================================== ============ ============ ============

The body drive gives 13 to 17 % more gm per microampere and 9 to 12 % less
input noise (rows body_drive_gm and body_drive_noise).

.. figure:: plots/body_drive.png

   gm per microampere of one side against the tail current, with the body
   drive and with each body on its own source (``make body-drive``, ea_core
   extracted, the body-on-source copy from its schematic).


Noise by device group
---------------------

Noise by device group, 10 Hz to 100 kHz at 5 mA (``make noise-breakdown``,
schematic, root sum of squares):

================================= ======= ======== ========
Group                             tt      ss_cold  ff_hot
================================= ======= ======== ========
Reference, 10 kOhm                7.0     6.1      7.8
Divider                           7.2     6.6      7.8
Input pair (M1)                   10.9    10.0     11.8
Self-cascode and well resistors   3.8     3.2      4.5
Mirror                            18.8    17.3     19.2
Tail                              0.1     0.1      0.1
Gain resistor and its switch      1.7     1.4      2.1
Trim DAC                          1.9     1.8      2.0
fb_select                         1.1     1.8      0.9
Bias                              0.5     0.5      0.5
Stage 2 and later                 6.6     4.7      9.9
Total (uVrms)                     25.3    22.9     27.5
================================= ======= ======== ========

The mirror dominates. One attempt at the 20 uVrms stretch with a mirror of
four times the area is recorded in the design failure notes.

Blocks
------

Figures from the CI run of ``signoff run signoff/limora.toml`` (extracted
view).

================ ======================================= ===================================
Block            Figure                                  Value (tt; ss_cold to ff_hot)
================ ======================================= ===================================
bias             unit current (``bias_startup``)         4.97 uA; 3.35 to 7.45 uA
ea_core          transconductance (``ea_ac``)            0.235 mS; 0.207 to 0.265 mS
ea_core          stage-1 gain at 100 Hz, regulating      20.0 dB; 21.7 to 17.7 dB
ea_core          stage-1 gain during calibration         43.1; 46.6 to 40.7
ea_core          VIN minus tail (``op_window``)          297 mV; 180 to 488 mV
ea_core          forward bias of the wells               98 mV; 71 to 132 mV
ea_core          operating-point term at the output      0.46 to 1.52 mV; 1.99 mV worst (ss_cold, 5 mA)
trim_dac         unit current at the load nodes          78.9 nA; 75.9 to 86.6 nA
trim_dac         worst step error                        0.007 LSB
comparator       decision at 1 mV (``comparator``)       2.2 to 3.4 ns; 5.4 ns worst
fb_select        on-resistance (``fb_select``)           254 Ohm; 873 Ohm at ss_cold
pass_device      leakage, gate at VIN (``op_window``)    5.6 uA at ff_hot
current_limit    loop margin (``limit_stability``)       81 deg; 80 to 83 deg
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

``signoff run signoff/ea_core.toml`` (CI run) gives zero errors in the kit's KLayout
DRC, an LVS match between Magic's extraction and the schematic, a match in the
kit's own KLayout LVS (row kit_lvs_match), the worst distance from N+ outside
a well to a substrate tie of 5.4 um against 20 um (LU.b, measured by
``layout/rules.py``), no space beside a wide line under the kit's wide-line
rule, and the locked rows on the extracted netlist: output noise of 25.3,
22.9 and 27.5 uVrms and PSRR at 100 kHz of 47.6, 45.4 and 49.7 dB at tt,
ss_cold and ff_hot. Extraction adds 826.3 fF of wiring and no resistors.

.. figure:: plots/ea_core_layout.png

   ea_core as drawn (``make layout-plot``).

Corners crossed
---------------

``make crossings`` runs the benches of the blocks and the whole circuit's
start (``ldo_cal``) and overload (``ldo_limit_exit``) once, outside CI, at
the crossings of the specification's ranges (extracted view): ss at 105 C
and 1.14 V (ss_hot), ff at -40 C and 1.32 V (ff_cold), ff at 105 C and
1.14 V (ff_hot_low), passives and bipolars against transistors (ss_bcs: ss,
-40 C, 1.14 V with bcs passives; ff_wcs: ff, 105 C, 1.32 V with wcs
passives), and ff_cold with wcs passives (ff_cold_wcs). The block rows
below are from ``make crossings`` on this circuit. The whole-circuit rows
are from the same command's ``ldo_cal`` and ``ldo_limit_exit`` run again
after their integration settings changed (a gmin for ``ldo_cal`` and a
1e9 Ohm shunt for ``ldo_limit_exit``, in the failure notes). The worst
figure of each case is given.

============================================ ========== ========== ========== ========== ========== ==========
Figure                                       ss_hot     ff_cold    ff_hot_low ss_bcs     ff_wcs     ff_cold_wcs
============================================ ========== ========== ========== ========== ========== ==========
Output noise (uVrms, 35 max)                 29.4       21.6       27.9       23.0       27.1       21.5      
PSRR at 100 kHz (dB, 30 min)                 43.7       49.1       46.8       41.8       50.7       49.9      
Model against transistors (dB, 3 max)        0.19       0.42       0.12       0.08       0.73       0.74      
Phase margin, worst case (deg, 50 min)       63.5       62.3       65.0       62.5       64.8       62.5      
Undershoot (mV, 10 max)                      2.62       1.14       2.72       1.80       1.91       0.97      
Bias start-up (us, 10 max)                   3.50       2.87       3.32       3.45       2.88       2.80      
bias_ok rises at VIN (V, 1.11 max)           1.085      1.059      1.061      1.089      1.034      1.045     
VIN minus tail (mV, 120 min)                 240        437        315        173        503        447       
out2 above its floor (mV, 50 min)            255.4      451.6      443.2      81.5       635.4      458.7     
Mirror saturation margin (mV, 50 min)        163        203        93         282        89         197       
Operating-point term (mV, 4 max)             1.83       1.23       1.19       2.77       0.90       0.90      
Pass leakage, gate at VIN (uA, 15 max)       0.422      0.00517    5.44       0.000112   5.64       0.00517   
Offset left, 4 mV either way (LSB, 1 max)    0.57       0.05       0.72       0.76       0.51       0.62      
Trim unit (nA, 60 to 100)                    77.3       82.9       84.4       75.9       86.5       82.9      
Comparator decision (ns, 50 max)             5.5        1.8        3.7        5.4        2.5        1.8       
fb_select on-resistance (Ohm, 1000 max)      484        119        225        873        120        119       
Stage-1 gm (mS, 0.2 min)                     0.195      0.271      0.246      0.229      0.236      0.240     
Current limit (mA, 30 to 50)                 36.1-40.4  40.4-45.5  38.5-43.1  43.8-50.3  31.6-34.8  32.2-36.4 
Output error after calibration (mV, 12 max)  2.85       1.90       1.96       3.46       1.41       1.53      
Enable to within 1 % (us, 100 max)           85.8       72.3       75.3       76.4       82.4       81.7      
Peak input current at start (mA, 30 max)     21.9       30.7       22.6       25.8       20.8       24.9      
Flag rises during the start (0 max)          0          0          0          0          0          0         
Output drift, last 10 us (mV, 0.25 max)      0.30       0.00       0.20       0.08       0.23       0.03      
Held current in a short (mA, 30 to 50)       37.1       42.3       40.1       44.0       33.2       34.0      
Held current's ripple (%, 20 max)            3.7        4.2        3.9        3.7        3.9        4.8       
Recovery after the short (us, 60 max)        stopped    stopped    24.2       11.8       33.8       27.5      
Output peak after the short (V, 0.8585)      stopped    stopped    0.8484     0.8468     0.8489     0.8487    
============================================ ========== ========== ========== ========== ========== ==========

PSRR at 100 kHz holds 30 dB at every crossing, and the phase margin holds
62.3 degrees or more. In the overload run with the final settings the
transients at ss_hot and ff_cold stopped at 147 us, after the short had
ended, with a time step too small at a well pnp, so their recovery and exit
peak are not read there; the short's rows were read before the stop. With
the earlier 1e10 Ohm shunt both ran through (recovery 19.7 and 19.9 us,
peak 0.8473 and 0.8482 V), while ss_bcs stopped. The misses stand in
``signoff/pending``: the start's peak input current at ff_cold, the
output's drift at ss_hot and 0.05 mA, the stage-1 transconductance at
ss_hot, the current limit at ss_bcs with the output at 0 V, and the two
overload runs that stopped. Every other row holds at every crossing.

Open items
----------

Each item below stands in ``signoff/pending`` with its figure and reason.

- A restart onto a partly discharged output (en low for 5 us after
  arrival, 5 mA) draws 33.0 mA at tt against 30 mA, with one rise of the
  current limit's flag (``ldo_restart``, CI run). out2 takes about 3 us to
  come down from VIN after release while the loaded output sags, and the
  loop catches up in one burst.
- At the ff_cold crossing a normal start peaks at 30.6 and 30.8 mA against
  30 mA, at the loop's first turn-on 6.2 us after release.
- At the ss_hot crossing and 0.05 mA the output still drifts 0.30 mV over
  the last 10 us of the start bench, against 0.25 mV.
- At the ss_hot crossing the stage-1 transconductance is 0.195 mS against
  the project's 0.2 mS.
- At the ss_bcs crossing the current limit reads 50.3 mA with the output
  at 0 V, against the 30 to 50 mA window.
- ``op_window`` reads the operating-point term from uncalibrated amplifier
  copies, which under mismatch sit off balance, so the term is not judged
  under mismatch apart from its share of the output error that ``ldo_cal``
  and ``model_cal`` read.

- ``.ci/run`` on a clean clone took 67.8 minutes on 8 cores, against the
  30 minutes that CI aims at: 36.0 minutes of the specification's rows and
  30.5 minutes of planted faults, most of them the trim DAC slip's 30
  ``model_cal`` draws.

The 20 uVrms noise stretch is missed at every corner (22.9 to 27.5 uVrms).
