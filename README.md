# Limora

Limora is a 0.85 V low-noise LDO for the RF rail of a power-management chip,
on IHP SG13G2 with sg13_lv devices and the kit's rppd, rhigh and MIM passives.
It regulates 0.05 to 5 mA from a 1.14 to 1.32 V input over -40 to 105 C, into
an external 1 uF capacitor with 20 to 200 mOhm of ESR and 1 nH. Its error
amplifier has a dynamic-threshold PMOS input pair, whose n-wells are driven
from the gates through a self-cascode follower and a degeneration resistor,
as in "Improved dynamic threshold MOS transistor with a self-cascode
subcircuit" (section 3). At every enable a 5-bit successive-approximation
calibration, clocked at 2 MHz, trims the amplifier's offset with a current DAC
in its load.

```
 REF ─10k─┬──────────────────┐
          │             ┌────┴─────┐ out1 ┌───────────┐ out2 ┌─────────────┐ gate ┌──────┐
          └─fb_select───┤ ea_core  ├─────►│ ea_stage2 ├─────►│ gate_buffer ├──┬──►│ pass ├──┬── VOUT
     tap ──────────────►│ DTMOS    │ mir  │ NMOS CS   │      │ PMOS SF     │  │   └──────┘  │  1 uF
                        └─┬──┬───┬─┘      │ lag R-C   │      └─────────────┘  │             │  ESR, 1 nH
               trim_dac ──┘  │   └─► comparator ─► cal_fsm ◄─ CLK, EN    current_limit    divider ── tap
                          bias ── bias_ok ──────►   │ trim, cal, start   (gate clamp)      bleeder
```

## Results

Figures from `signoff run signoff/limora.toml`, with ea_core simulated from
its drawn layout (Magic's extraction, capacitance only) and every other block
from its schematic with estimated wire loads. The worst value over the three
corners and the listed loads and ESRs is given, from the bench named.

| Row of the specification | Limit | Worst | Case | Bench |
|---|---|---|---|---|
| Output error after calibration | 12 mV max | 3.15 mV | ss_cold, 5 mA | ldo_cal |
| Output error, 6 mismatch samples | 12 mV max | 4.63 mV | tt, 5 mA | ldo_cal |
| Enable to output within 1 % | 100 us max | 61.4 us | ss_cold, 5 mA | ldo_cal |
| Quiescent current | 200 uA max | 151 uA | tt, 0.05 mA | ldo_cal |
| Output noise, 10 Hz to 100 kHz | 35 uVrms max | 26.4 uVrms | ff_hot, 5 mA | noise |
| PSRR at 100 kHz | 30 dB min | 30.7 dB | ss_cold, 5 mA | psrr |
| Phase margin | 50 deg min | 52.7 deg | ss_cold, 20 mOhm, 0.5 mA | stability |
| Undershoot, 0.5 to 5 mA step | 10 mV max | 1.86 mV | ff_hot, 20 mOhm | load_step |
| Bias start-up | 10 us max | 3.44 us | ss_cold | bias_startup |
| Noise stretch | 20 uVrms max | 26.4 uVrms, missed | ff_hot | noise |
| PSRR at 1 MHz stretch | 20 dB min | 31.9 dB | tt | psrr |
| Reset test of the logic | 0 unknown | 0 | | fsm_reset |

`signoff run signoff/ea_core.toml` signs off the drawn core alone: the kit's
KLayout DRC, LVS, the kit's own LVS, the project's rule measurement, and the
noise row on the extracted netlist (26.5 uVrms worst, at ff_hot).

Rows that are not met yet, and parts not built yet, are listed in
`signoff/pending` with their reasons. `doc/datasheet.rst` has the block
figures, and `doc/design_review.rst` the review findings with the runs that
cover them.

## Set-up and use

Two commands, on a machine with the chip tools (ngspice 45, Icarus Verilog,
KLayout with the kit's Python, Magic, netgen, the IHP SG13G2 kit under
`PDK_ROOT` and the `signoff` command). The Python packages go into a virtual
environment under `build/`:

```
make demo     # installs the Python packages, builds the logic, runs the whole circuit at typical
make check    # the tests: pytest, the layout, then signoff run on every configuration; what .ci/run calls
```

`make bench BENCH=stability CORNER=ss_cold` runs one bench at one corner, and
`make gmid` writes the gm/ID tables that the sizes come from. `make layout`
draws ea_core into `build/gds/`. Runs too long for CI, whose results are in the
datasheet: `make crossings` (each block's shortest bench at the crossings of
the ranges), `make offsets` (offset before and after trim over 30 draws at
tt), `make mismatch` (the whole circuit on 6 samples at ss_cold and ff_hot)
and `make noise-breakdown`.

## Sign-off

The project needs the `signoff` command, which judges the benches against the
specification's rows in `signoff/limora.limits.toml` (a locked copy) and the
project's own rows in `signoff/limora.toml`. Its last line is the verdict,
and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`
the verdict is SIGNOFF OPEN.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and `ldo.spice`, the level above |
| rtl/ | the calibration FSM in SystemVerilog, and its co-simulation wrapper |
| benches/ | ngspice decks, their post scripts, and the reset test |
| limora/ | the measurement code: noise integration, PSRR, settling, loop gain |
| layout/ | the gdstk script of ea_core, the kit LVS bench and the rule measurement |
| crossings/ | the configuration of the crossing corners, run by `make crossings` |
| scripts/ | gm/ID sweep and look-up, logic build, set-up, datasheet plots |
| tests/ | pytest suites, Icarus benches, test cases and the planted faults |
| doc/ | datasheet, design review, design failures |
