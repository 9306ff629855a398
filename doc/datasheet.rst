Limora datasheet
================

Limora regulates 0.85 V for an RF rail from a 1.14 to 1.32 V input, at 0.05
to 5 mA, from -40 to 105 C, on IHP SG13G2. It needs an external 0.5 V
reference behind 10 kOhm, a 2 MHz clock, an enable, and a 1 uF output
capacitor with 20 to 200 mOhm of ESR. At every enable it calibrates the
offset of its error amplifier before it releases the output.

Every figure below comes from the schematic with estimated wire loads, from
``signoff run signoff/limora.toml`` at the corners tt (1.2 V, 27 C), ss_cold
(1.14 V, -40 C, passives and bipolars wcs) and ff_hot (1.32 V, 105 C, bcs).
No block is drawn or extracted yet, and no figure comes from a model. Where a
figure is the worst over corners, loads and ESRs, its case is named.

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

=============================================== ============== ================= ===========================
Parameter                                       Limit          Worst (schematic) Case
=============================================== ============== ================= ===========================
Output error after calibration                  12 mV max      4.9 mV            ff_hot, 0.05 mA
Output error, 6 mismatch samples                12 mV max      2.0 mV            tt, 5 mA
Enable to output within 1 %                     100 us max     63.2 us           ff_hot, 0.05 mA
Quiescent current                               200 uA max     152 uA            tt, 0.05 mA
Output noise, 10 Hz to 100 kHz                  35 uVrms max   25.5 uVrms        ff_hot, 5 mA
PSRR at 100 kHz                                 30 dB min      34.5 dB           ss_cold, 5 mA
PSRR at 1 MHz (stretch)                         20 dB min      28.5 dB           ss_cold, 5 mA
Phase margin, every 0 dB crossing               50 deg min     55.7 deg          ff_hot, 20 mOhm, 5 mA
Undershoot, 0.5 to 5 mA in 1 us                 10 mV max      1.4 mV            ff_hot, 20 mOhm
Bias start-up after enable                      10 us max      0.36 us           ff_hot
Current limit (plan: 30 to 50 mA)               30 to 50 mA    24.0 to 80.2 mA   ss_cold 0.7 V, ff_hot 0 V
Peak input current at start-up (plan)           50 mA max      99.3 mA           ff_hot, 5 mA
=============================================== ============== ================= ===========================

The noise stretch target of 20 uVrms is missed at every corner (23.6 uVrms at
tt, 21.4 at ss_cold and 25.5 at ff_hot). The current limit and the start-up peak
follow the bias current, which spreads 2.2 to 1 over the corners, and both
stand in ``signoff/pending``.

Start-up and calibration
------------------------

The logic holds calibration while en or bias_ok is low. bias_ok rises when
the bias core runs and a replica of the input branch has headroom, at VIN of
1.07 V at tt, 1.09 V at ss_cold and 1.03 V at ff_hot (``bias_startup``).

==================== ======================= ==============================================
Phase                Cycles at 2 MHz         Action
==================== ======================= ==============================================
reset                while en or bias_ok low cal = 1, start = 0, trim = 10000
sync and settle      2 + 8                   both amplifier inputs on REF
SAR, 5 bits          3 per bit               trial and settle (2), strobe (1), keep or clear
release              to arrival, 128 max     cal = 0, start = 1, strobe every second cycle
hold                 32                      start = 1, bleeder on
done                 from then on            start = 0, ready = 1, no toggling
==================== ======================= ==============================================

A higher code raises out1 against mir. The SAR clears a trial bit when the
comparator reads out1 above mir. The lag network on out1 is switched out while
cal is high, so out1 settles in tens of ns between trials.

With en tied to VIN and VIN ramping at 1 V/ms from 0.9 V, calibration ends at
VIN of 1.08 V and the output error is 0.44 mV (``ldo_cal_ramp``, tt, 0.05 mA).
After a 200 ns en-low pulse at 0.05 mA the logic recalibrates and the output
error is 0.44 mV (``ldo_cal_glitch``, tt).

Offset before and after trim
----------------------------

``cal_offset`` places a 4 mV offset of either sign between the amplifier
inputs, lets the logic calibrate, and reads the offset left from out1 and the
stage-1 gain. The trim step is read from the search's last trial.

======== ============= =========== ========== =========== ===========
Corner   Offset before Code        Trim step  Offset left Offset left
======== ============= =========== ========== =========== ===========
tt       +4 mV         21          0.64 mV    -0.49 mV    0.76 LSB
tt       -4 mV         9           0.64 mV    -0.15 mV    0.23 LSB
ss_cold  +4 mV         23          0.50 mV    -0.34 mV    0.69 LSB
ss_cold  -4 mV         7           0.49 mV    -0.13 mV    0.27 LSB
ff_hot   +4 mV         20          0.87 mV    -0.13 mV    0.15 LSB
ff_hot   -4 mV         10          0.86 mV    -0.72 mV    0.84 LSB
======== ============= =========== ========== =========== ===========

In six fixed-seed mismatch samples at tt and 5 mA the calibrated code ranged
from 13 to 19 and the output error after calibration from 0.32 to 1.96 mV
(``ldo_cal``). The comparator's own offset ranged from -11.2 to +8.2 mV in
ten fixed-seed mismatch samples at tt, from a design run outside CI
(``signoff sim signoff/limora.toml comparator --samples 10``, schematic). The
stage-1 gain of 9 divides it to about 0.7 mV sigma at the input.

Blocks
------

================ ===================================== ===================================
Block            Figure                                Value (tt; ss_cold to ff_hot)
================ ===================================== ===================================
bias             unit current (``bias_startup``)       4.97 uA; 3.35 to 7.45 uA
bias             start-up after enable                 0.10 us; 0.36 us at ff_hot
ea_core          transconductance (``ea_ac``)          0.23 mS; 0.20 to 0.26 mS
ea_core          stage-1 gain at 100 Hz (``ea_ac``)    19.1 dB; 16.7 to 20.9 dB
ea_core          VIN minus tail (``op_window``)        174 mV at ss_cold, 0.05 mA
ea_core          forward bias of the wells             51 mV; 36 to 72 mV
trim_dac         unit current (``trim_dac``)           79.1 nA; 75.9 to 86.9 nA
trim_dac         worst step error                      0.007 LSB
comparator       decision at 1 mV (``comparator``)     2.2 to 3.4 ns; 5.4 ns worst
fb_select        on-resistance (``fb_select``)         254 Ohm; 873 Ohm at ss_cold
pass_device      leakage, gate at VIN (``op_window``)  5.6 uA at ff_hot
current_limit    loop margin (``limit_stability``)     89 deg; 123 to 136 deg
================ ===================================== ===================================

The kit's rppd shows 4kTR in .noise to within 0.01 % at the three corners
(``rppd_noise``), so the noise figures count the resistors' thermal noise.

Curves
------

.. figure:: plots/startup.png

   Enable, calibration and start-up at tt and 5 mA (``ldo_cal``, schematic).

.. figure:: plots/loop_gain.png

   Loop gain by Tian's method at tt (``stability``, schematic).

.. figure:: plots/psrr.png

   Supply rejection at tt and 5 mA (``psrr``, schematic).

.. figure:: plots/noise.png

   Output noise density at tt and 5 mA (``noise``, schematic, from .noise).

The plots are written by ``scripts/plot_datasheet.py`` from the run folders
of a sign-off run.
