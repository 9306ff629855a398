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

The datasheet (`doc/datasheet.rst`) gives each figure with its run and view.
The table below follows it: the worst value over the corners tt, ss_cold and
ff_hot and the points each bench runs, from the CI run of `signoff run
signoff/limora.toml`, in which ea_core is simulated from its drawn layout
(Magic's extraction, capacitance only) and every other block from its
schematic with estimated wire loads. Rows marked model come from the
Verilog-A loop model.

| Row of the specification | Limit | Worst | Case | Bench |
|---|---|---|---|---|
| Output error after calibration | 12 mV max | 2.62 mV | ss_cold iload=5m | ldo_cal |
| Output error, 6 mismatch samples at tt | 12 mV max | 2.56 mV on 5 draws; draw 3 stops (open) | tt iload=5m sample 4 | ldo_cal |
| Output error, 30 mismatch draws at tt (model) | 12 mV max | 3.58 mV | tt sample 16 | model_cal |
| Enable to output within 1 % | 100 us max | 85.3 us | ss_cold iload=5m | ldo_cal |
| Quiescent current at 0.05 mA | 200 uA max | 166 uA | tt iload=50u | ldo_cal |
| Output noise, 10 Hz to 100 kHz | 35 uVrms max | 27.5 uVrms | ff_hot | noise |
| PSRR at 100 kHz | 30 dB min | 45.4 dB | ss_cold | psrr |
| Model PSRR against transistors (model) | 3 dB max | 0.47 dB | ff_hot | model_psrr |
| Phase margin, every crossing | 50 deg min | 60.3 deg | ss_cold esr=20m iload=5m | stability |
| Undershoot, 0.5 to 5 mA step | 10 mV max | 2.34 mV | ff_hot esr=20m | load_step |
| Bias start-up | 10 us max | 3.44 us | ss_cold | bias_startup |
| Peak input current at start-up | 50 mA max | 26.0 mA | tt iload=5m | ldo_cal |
| Current limit | 30 to 50 mA | 36.8 to 44.2 mA | ss_cold vhold=0.7; ff_hot vhold=0 | limit_stability |
| Noise stretch | 20 uVrms max | 27.5 uVrms, missed | ff_hot | noise |
| PSRR at 1 MHz stretch | 20 dB min | 35.8 dB | ss_cold | psrr |
| Logic bench failures | 0 | 0 of 27 cases | | fsm_bench |
| Reset test of the logic | 0 unknown | 0 | | fsm_reset |
| Route violations of the logic | 0 | 0 | | fsm_flow |
| Worst slack of the logic, slow and fast | 0 ns min | 0.133 ns | hold, fast corner | fsm_flow |

Beside these, the project's own rows hold the start under 30 mA with no
rise of the current limit's flag, and the overload inside the limit's
window. The restart onto a partly discharged output draws 33.0 mA at tt
against 30 mA (`ldo_restart`), and the third draw at tt stops with a time
step too small; both stand open in `signoff/pending`.

`signoff run signoff/ea_core.toml` signs off the drawn core alone: the kit's
KLayout DRC, LVS, the kit's own LVS, the project's rule measurement, and the
noise row on the extracted netlist.

Rows that are not met yet are listed in `signoff/pending` with their reasons,
and `doc/design_review.rst` gives the review findings with the runs that
cover them.

## Set-up and use

Two commands, on a machine with the chip tools (ngspice 45, Icarus Verilog,
OpenVAF, Yosys and OpenROAD-flow-scripts under `FLOW_HOME`, KLayout with the
kit's Python, Magic, netgen, the IHP SG13G2 kit under `PDK_ROOT` and the
`signoff` command). The Python packages go into a virtual
environment under `build/`:

```
make demo     # installs the Python packages, builds the logic, the model and the layout, runs the whole circuit at typical
make check    # the tests: pytest, then signoff run on every configuration; what .ci/run calls
```

Each target builds the views that it simulates (`make views`: the logic's
co-simulation image, the compiled model and ea_core's GDS) and remakes them
only when their sources change. `.ci/run` starts `make demo` first and runs it
on one core beside `make check`, and fails if either fails.

On 8 cores `.ci/run` on a clean clone took 67.8 minutes (4,070 s) for this edition,
over the 30 minutes that CI aims at, ending SIGNOFF PASS for ea_core and limora_cold and
SIGNOFF OPEN for the regulator, whose open rows stand in `signoff/pending`.
The whole-circuit transients with the logic take 9 to 14 minutes each with
eight sharing the machine, and
the planted trim DAC slip reruns `model_cal` on 30 draws.

`make bench BENCH=stability CORNER=ss_cold` runs one bench at one corner, and
`make gmid` writes the gm/ID tables that the sizes come from. `make layout`
draws ea_core into `build/gds/`. Runs too long for CI, whose results are in the
datasheet: `make crossings` (the blocks' benches and the whole circuit's
start and overload at the crossings of the ranges), `make loop-gain` (the
loop at every corner and crossing, and the plot of each corner's worst
point), `make trim-margin` (the loop at trim codes 0, 16 and 31 at the fast
cold corners), `make offsets` (offset before and after trim over 30 draws at
tt), `make mismatch` (the whole circuit on 6 samples at ss_cold and ff_hot),
`make noise-breakdown`, `make body-drive` (gm per microampere with and
without the body drive) and `make model-plots` (the model's PSRR and noise
curves beside the transistors').

## Sign-off

The project needs the `signoff` command, which judges the benches against the
specification's rows in `signoff/limora.limits.toml` (a locked copy) and the
project's own rows in `signoff/limora.toml`. `signoff/limora_cold.toml`
holds the loop's phase margin at ff, -40 C and 1.32 V with bcs and with wcs
passives, the worst corners for stability, in CI. Each run's last line is the verdict,
and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`
the verdict is SIGNOFF OPEN.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and `ldo.spice`, the level above |
| rtl/ | the calibration FSM in SystemVerilog, and its co-simulation wrapper |
| model/ | the Verilog-A loop model, compiled by OpenVAF into build/model |
| flow/ | the OpenROAD flow script of the calibration FSM, its constraints and settings |
| benches/ | ngspice decks, their post scripts, the model's and the logic's command benches, and the reset test |
| limora/ | the measurement code: noise integration, PSRR, settling, loop gain |
| layout/ | the gdstk script of ea_core, the kit LVS bench and the rule measurement |
| crossings/ | the configuration of the crossing corners, run by `make crossings` |
| scripts/ | gm/ID sweep and look-up, logic build, set-up, datasheet plots |
| tests/ | pytest suites, Icarus benches, test cases and the planted faults |
| doc/ | datasheet, design review, design failures |
