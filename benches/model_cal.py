"""Calibration of one mismatch draw by the loop model, from in-place block measurements.

The regulator is instantiated exactly as in the whole-circuit benches, with the logic replaced by
sources, so that the kit's per-instance mismatch draws land on the same devices for the same seed.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
STROBE_PERIOD = 1.0e-6
STROBE_DELAY = 0.5e-6
STROBES = 6
SWEEPS = ((40e-6, 2e-6), (400e-6, 2e-6))
SWITCH_RESISTANCE = 250.0
NOMINAL_STEP = 0.63e-3
FAILURE = re.compile(r"^error\b|\berror:|doanalyses|aborted|singular|too small|no convergence|transient op failed|cannot",
                     re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def bits(code):
    return [(code >> k) & 1 for k in range(5)]


def blocks_deck(header, netlist, vdd, iload):
    sources = "\n".join(f"vt{k} t{k}_d 0 {vdd * bit}" for k, bit in enumerate(bits(16)))
    return f"""in-place block measurements of one draw
.include {header}
.include {netlist}
.include {ROOT}/spice/ldo.spice
.param iload={iload}

vref ref_source 0 0.5
rref ref_source ref 10k
cref_pin ref 0 1p
ren en_source en 1k
vclk clk_source 0 0
rclk clk_source clk 1k

* instance order as in the whole circuit, so the regulator takes the same draws
xldo vin 0 ref vout vout en clk cal_d start_d cmp_clk_d t0_d t1_d t2_d t3_d t4_d
+ en_b clk_b bias_ok cmp ldo_analog

vin vin 0 {vdd}
ven en_source 0 {vdd}
vcal cal_d 0 {vdd}
vstart start_d 0 0
vcmpclk cmp_clk_d 0 PULSE(0 {vdd} {STROBE_DELAY} 2n 2n 500n {STROBE_PERIOD})
{sources}

* probes
* the floating source moves fb against ref through the closed reference switch and leaves ref's
* own current unchanged, so fb minus ref is the differential input
iinject ref xldo.fb dc 0
iramp 0 xldo.out1 PWL(0 0 1 0)

vload_sense vout load 0
rload load 0 {{0.85/iload}}
resr vout cap_top 20m
lesl cap_top cap_mid 1n
cload cap_mid 0 1u
.end
"""


def model_deck(vdd, iload, parameters):
    model_line = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    image = ROOT / "build" / "rtl" / "cal_fsm_cosim.vvp"
    return f"""loop model of one draw: enable, calibration, release and regulation
.param vdd={vdd} iload={iload}
.model cal_logic_fsm d_cosim simulation="ivlng" sim_args=["{image}"] delay=1n

vin vin 0 {{vdd}}
vref ref_source 0 0.5
rref ref_source ref 10k
ven en_source 0 PWL(0 0 8u 0 8.01u {{vdd}})
ren en_source en 1k
vclk clk_source 0 PULSE(0 {{vdd}} 0 10n 10n 240n 500n)
rclk clk_source clk 1k

* bias_ok about 2 us after enable, as the bias core starts
vbias_ok bias_ok_source 0 PWL(0 0 10u 0 10.2u {{vdd}})
rbias_ok bias_ok_source bias_ok 1k

ainputs [%vd(clk 0) %vd(en 0) %vd(bias_ok 0) %vd(cmp 0)] [clk_d en_d bias_ok_d cmp_d] cal_logic_in
afsm [clk_d en_d bias_ok_d cmp_d] [cal_d start_d cmp_clk_d t0_d t1_d t2_d t3_d t4_d ready_d] cal_logic_fsm
aoutputs [cal_d start_d cmp_clk_d t0_d t1_d t2_d t3_d t4_d ready_d] [cal start cmp_clk t0 t1 t2 t3 t4 ready]
+ cal_logic_out
.model cal_logic_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1n fall_delay=1n
.model cal_logic_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=2n t_fall=2n
+ input_load=1e-15

nloop vin ref vout en cal start t4 t3 t2 t1 t0 cmp loop_model
.model loop_model limora_loop {model_line}
rload vout 0 {{0.85/iload}}

.control
set num_threads=1
tran 10n 140u 0 100n
meas tran vout_final avg v(vout) from=130u to=140u
meas tran vout_before avg v(vout) from=120u to=130u
let vout_error = abs(vout_final - 0.85) * 1000
let drift = abs(vout_final - vout_before) * 1000
echo "vout_error_mv = $&vout_error"
echo "vout_drift_mv = $&drift"
meas tran code_b0 avg v(t0) from=135u to=140u
meas tran code_b1 avg v(t1) from=135u to=140u
meas tran code_b2 avg v(t2) from=135u to=140u
meas tran code_b3 avg v(t3) from=135u to=140u
meas tran code_b4 avg v(t4) from=135u to=140u
let half = {vdd} / 2
let code = (code_b0 gt half) + 2 * (code_b1 gt half) + 4 * (code_b2 gt half) + 8 * (code_b3 gt half) + 16 * (code_b4 gt half)
echo "trim_code = $&code"
meas tran ready_time when v(ready)={vdd / 2} rise=1
let ready_us = ready_time * 1e6
echo "ready_us = $&ready_us"
.endc
.end
"""


def spiceinit():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in sorted(kit.glob("*.osdi"))]
    lines.append(f"osdi '{ROOT / 'build' / 'model' / 'limora_loop.osdi'}'")
    return "\n".join(lines) + "\n"


class Session:
    """An ngspice process in pipe mode, one command at a time."""

    def __init__(self, deck, folder):
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.log = open(Path(folder) / "blocks.log", "w")
        self.command("set num_threads=1")

    def command(self, text):
        self.process.stdin.write(f"{text}\necho @@end\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"ngspice ended during: {text}")
            self.log.write(line)
            if line.strip() == "@@end":
                break
            lines.append(line.rstrip())
        for line in lines:
            body = re.sub(r"^ngspice \d+ -> ", "", line)
            if body.startswith("Warning: redefinition of .subckt"):
                continue
            if FAILURE.search(body) and not body.startswith(("echo", "alter", "option")):
                raise SimulationError(f"{text}: {body}")
        return lines

    def values(self, expressions):
        lines = self.command("print " + " ".join(expressions))
        found = {}
        for line in lines:
            name, equals, value = line.partition(" = ")
            if equals:
                found[name.strip()] = float(value)
        result = []
        for expression in expressions:
            if expression not in found:
                raise SimulationError(f"no value printed for {expression}")
            result.append(found[expression])
        return result

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait()
        self.log.close()


def set_code(session, code, vdd):
    for k, bit in enumerate(bits(code)):
        session.command(f"alter vt{k} dc={vdd * bit}")


def balance_crossing(injection, imbalance, differential):
    """Input at which a swept load-node difference crosses zero, the gain there and the injection.

    The difference must fall as the injection rises, and cross zero once. Returns None when the
    sweep does not reach zero.
    """
    injection, imbalance, differential = (np.asarray(v, dtype=float) for v in (injection, imbalance, differential))
    if not len(injection) == len(imbalance) == len(differential) or len(injection) < 2:
        raise ValueError("one load-node difference and one input for each injection, at least two")
    if np.any(np.diff(injection) <= 0):
        raise ValueError("the injection must rise")
    positive = imbalance > 0
    changes = np.flatnonzero(positive[:-1] != positive[1:])
    if len(changes) == 0:
        return None
    if len(changes) > 1 or not positive[0]:
        raise ValueError("the load-node difference must fall through zero once")
    i = int(changes[0])
    fraction = imbalance[i] / (imbalance[i] - imbalance[i + 1])
    gain = (imbalance[i] - imbalance[i + 1]) / (differential[i + 1] - differential[i])
    if gain <= 0:
        raise ValueError("the load nodes must fall as fb rises")
    crossing = differential[i] + fraction * (differential[i + 1] - differential[i])
    used = injection[i] + fraction * (injection[i + 1] - injection[i])
    return crossing, gain, used


def null_input(session, folder, centre):
    """Sweep the injection at fb about centre, then outward in steps if needed, and return the balance."""
    table = Path(folder) / "sweep.txt"

    def sweep(start, stop, step):
        session.command("save v(xldo.out1) v(xldo.mir) v(xldo.fb) v(ref)")
        session.command(f"dc iinject {start:.9g} {stop:.9g} {step:.9g}")
        session.command("set wr_singlescale")
        session.command("set wr_vecnames")
        session.command(f"wrdata {table} v(xldo.out1)-v(xldo.mir) v(xldo.fb)-v(ref)")
        data = np.loadtxt(table, skiprows=1, ndmin=2)
        if data.shape[1] != 3:
            raise SimulationError(f"{table}: {data.shape[1]} columns, expected 3")
        return data[np.argsort(data[:, 0])]

    (half_width, step), (reach, outer_step) = SWEEPS
    data = sweep(centre - half_width, centre + half_width, step)
    found = balance_crossing(data[:, 0], data[:, 1], data[:, 2])
    if found is not None:
        return found

    # the far end of a wide sweep may not converge with a slipped dac, so the sweep walks outward
    # from the balance side in pieces, each starting where the last one converged
    if np.all(data[:, 1] > 0):
        direction = 1.0
    elif np.all(data[:, 1] < 0):
        direction = -1.0
    else:
        raise SimulationError("the load-node difference changes sign without crossing zero")
    start = centre + direction * half_width
    while abs(start - centre) < reach:
        stop = start + direction * 2 * half_width
        data = sweep(start, stop, direction * outer_step)
        found = balance_crossing(data[:, 0], data[:, 1], data[:, 2])
        if found is not None:
            return found
        start = stop
    raise SimulationError("the load nodes do not balance within the injection sweeps")


def trip_point(samples, decisions):
    """Load-node difference at which the comparator first decides high on a rising ramp.

    Returns the midpoint of the last low and the first high strobe, or None when the ramp
    holds no such change. Every decision after the first high one must be high as well.
    """
    samples = np.asarray(samples, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if len(samples) != len(decisions) or len(samples) < 2:
        raise ValueError("one decision for each strobe, at least two")
    if np.any(np.diff(samples) <= 0):
        raise ValueError("the ramp must rise at every strobe")
    if not decisions.any() or decisions.all():
        return None
    first = int(np.argmax(decisions))
    if not decisions[first:].all():
        raise ValueError("the comparator falls back low on a rising ramp")
    if first == 0:
        return None
    return 0.5 * (samples[first - 1] + samples[first])


def ramp_decisions(session, folder, vdd, start, stop):
    end = STROBE_DELAY + STROBES * STROBE_PERIOD
    session.command(f"alter @iramp[pwl] = [ 0 {start:.9g} {end:.9g} {stop:.9g} ]")
    session.command("save v(xldo.out1) v(xldo.mir) v(cmp)")
    try:
        session.command(f"tran 5n {end:.9g} 0 20n")
    except SimulationError as error:
        if "too small" not in str(error):
            raise

        # one retry at the relative tolerance of the whole-circuit transients, since the latch's
        # regeneration can stall the step control at the tighter one
        session.command("option reltol=1e-3")
        session.command(f"tran 5n {end:.9g} 0 20n")
        session.command("option reltol=1e-4")
    table = Path(folder) / "strobes.txt"
    session.command("set wr_singlescale")
    session.command("set wr_vecnames")
    session.command(f"wrdata {table} v(xldo.out1) v(xldo.mir) v(cmp)")
    data = np.loadtxt(table, skiprows=1)
    time, out1, mir, q = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    strobes = STROBE_DELAY + STROBE_PERIOD * np.arange(STROBES)
    before = np.interp(strobes - 10e-9, time, out1 - mir)
    decided = np.interp(strobes + 450e-9, time, q) > 0.5 * vdd
    currents = start + (stop - start) * strobes / end
    return before, decided, currents


def comparator_offset(session, folder, vdd):
    """Comparator offset at out1 minus mir, from a coarse and then a fine rising ramp into out1."""
    start, stop = -0.35e-6, 0.35e-6
    for _ in range(3):
        before, decided, currents = ramp_decisions(session, folder, vdd, start, stop)
        if trip_point(before, decided) is not None:
            break
        start, stop = 3 * start, 3 * stop
    else:
        raise SimulationError("the comparator does not change its decision over the ramp")

    first = int(np.argmax(decided))
    spread = currents[first] - currents[first - 1]
    before, decided, _ = ramp_decisions(session, folder, vdd, currents[first - 1] - 0.25 * spread,
                                        currents[first] + 0.25 * spread)
    trip = trip_point(before, decided)
    if trip is None:
        raise SimulationError("the fine ramp misses the comparator's decision")
    session.command("alter @iramp[pwl] = [ 0 0 1 0 ]")
    return -trip


def measure_blocks(folder, header, netlist, vdd, iload):
    deck = Path(folder) / "blocks.sp"
    deck.write_text(blocks_deck(header, netlist, vdd, iload))
    session = Session(deck, folder)
    try:
        session.command("option rshunt=1e12 noinit")

        # calibration state, inputs nulled at each code
        # each guess follows from the weights measured so far, so a bit of the wrong size shows up
        # as a wider sweep rather than a miss
        set_code(session, 16, vdd)
        middle, gain, injection = null_input(session, folder, 0.0)
        nulls = {16: middle}
        resistance = middle / injection if abs(injection) > 1e-7 else SWITCH_RESISTANCE
        set_code(session, 0, vdd)
        nulls[0], _, _ = null_input(session, folder, (middle - 16 * NOMINAL_STEP) / resistance)
        step = NOMINAL_STEP
        for k in range(4):
            set_code(session, 1 << k, vdd)
            nulls[1 << k], _, _ = null_input(session, folder, (nulls[0] + (1 << k) * step) / resistance)
            step = (nulls[1 << k] - nulls[0]) / (1 << k)

        # comparator at the code nearest balance, so the injection at fb stays small
        weights = [nulls[1 << k] - nulls[0] for k in range(5)]
        predicted = [nulls[0] + sum(w for w, bit in zip(weights, bits(code)) if bit) for code in range(32)]
        nearest = int(np.argmin(np.abs(predicted)))
        set_code(session, nearest, vdd)
        _, _, balanced = null_input(session, folder, predicted[nearest] / resistance)
        session.command(f"alter iinject dc={balanced:.9g}")
        comparator = comparator_offset(session, folder, vdd)

        # regulating at mid-scale
        session.command("save all")
        session.command("alter iinject dc=0")
        session.command("alter vcal dc=0")
        set_code(session, 16, vdd)
        session.command("op")
        fb, ref_source, tap, vout = session.values(["v(xldo.fb)", "v(ref_source)", "v(xldo.tap)", "v(vout)"])
    finally:
        session.close()

    weights = [nulls[1 << k] - nulls[0] for k in range(5)]
    return {
        "nulls": nulls,
        "weights": weights,
        "gain_calibrating": gain,
        "comparator_offset": comparator,
        "regulating_offset": fb - ref_source,
        "beta": tap / vout,
    }


def model_parameters(blocks, vdd):
    weights = blocks["weights"]
    step = sum(abs(weight) for weight in weights) / 31

    # the measured shift from calibration to regulation already holds the half unit that only
    # calibration carries and the supply's share at this corner, so half is zero and vnom is vdd
    return {
        "vos": blocks["nulls"][0] + 15.5 * step,
        "step": step,
        **{f"unit{k}": weight / step for k, weight in enumerate(weights)},
        "centre": 15.5,
        "half": 0.0,
        "vos_cmp": blocks["comparator_offset"],
        "a1cal": blocks["gain_calibrating"],
        "beta": blocks["beta"],
        "vop": blocks["regulating_offset"] - blocks["nulls"][16],
        "vnom": vdd,
    }


def run_model(folder, vdd, iload, parameters):
    deck = Path(folder) / "model.sp"
    deck.write_text(model_deck(vdd, iload, parameters))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (Path(folder) / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"model run exited with {result.returncode}")
    figures = {}
    for line in (result.stdout + result.stderr).splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif FAILURE.search(line):
            raise SimulationError(f"model run: {line.strip()}")
    for name in ("vout_error_mv", "vout_drift_mv", "trim_code", "ready_us"):
        if name not in figures:
            raise SimulationError(f"model run printed no {name}")
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    iload = os.environ.get("SIGNOFF_ILOAD", "5m")
    (folder / ".spiceinit").write_text(spiceinit())

    try:
        blocks = measure_blocks(folder, header, netlist, vdd, iload)
        parameters = model_parameters(blocks, vdd)
        figures = run_model(folder, vdd, iload, parameters)
    except (SimulationError, ValueError, OSError) as error:
        print(f"model_cal: {error}", file=sys.stderr)
        return 1

    print(f"vout_error_mv = {figures['vout_error_mv']:.6g}")
    print(f"vout_drift_mv = {figures['vout_drift_mv']:.6g}")
    print(f"trim_code = {figures['trim_code']:.0f}")
    print(f"ready_us = {figures['ready_us']:.6g}")
    print(f"drawn_offset_mv = {blocks['nulls'][16] * 1e3:.6g}")
    print(f"trim_step_mv = {parameters['step'] * 1e3:.6g}")
    for k in range(5):
        print(f"bit{k}_steps = {parameters[f'unit{k}']:.6g}")
    print(f"stage1_gain_calibrating = {blocks['gain_calibrating']:.6g}")
    print(f"comparator_offset_mv = {blocks['comparator_offset'] * 1e3:.6g}")
    print(f"divider_ratio = {blocks['beta']:.6g}")
    print(f"operating_point_mv = {parameters['vop'] * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
