import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from limora import MeasurementError  # noqa: E402
from limora import loop  # noqa: E402
from limora.loop import bits  # noqa: E402

STROBE_PERIOD = 1.0e-6
STROBE_DELAY = 0.25e-6
STROBES = 6
COARSE_TOLERANCE = 1e-3
FINE_TOLERANCE = 1e-4
SWEEPS = ((40e-6, 4e-6), (400e-6, 4e-6))
SELECTED = (0, 1, 2, 4, 8)
NULL_WINDOW = (24e-6, 12)
REGULATING_CODE = 16
BLOCK_SWEEP = "dec 10 10 10meg"
SWITCH_RESISTANCE = 257.0
NOMINAL_STEP = 0.63e-3
OUTPUT_ESR = 20e-3
FAILURE = re.compile(r"^error\b|\berror:|doanalyses|aborted|singular|too small|no convergence|transient op failed|cannot",
                     re.IGNORECASE)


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
    if imbalance[i] - imbalance[i + 1] <= 0 or differential[i + 1] <= differential[i]:
        raise ValueError("the load nodes must fall as fb rises")

    # a cubic through the two points on either side, where the sweep has them, follows the load
    # nodes' curvature between grid points
    near = slice(max(0, i - 1), min(len(injection), i + 3))
    order = min(3, len(imbalance[near]) - 1)
    crossing = np.polyval(np.polyfit(imbalance[near], differential[near], order), 0.0)
    used = np.polyval(np.polyfit(imbalance[near], injection[near], order), 0.0)
    slope = np.polyval(np.polyder(np.polyfit(imbalance[near], differential[near], order)), 0.0)
    if slope >= 0:
        raise ValueError("the load nodes must fall as fb rises")
    return crossing, -1 / slope, used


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
            raise MeasurementError(f"{table}: {data.shape[1]} columns, expected 3")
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
        raise MeasurementError("the load-node difference changes sign without crossing zero")
    start = centre + direction * half_width
    while abs(start - centre) < reach:
        stop = start + direction * 2 * half_width
        data = sweep(start, stop, direction * outer_step)
        found = balance_crossing(data[:, 0], data[:, 1], data[:, 2])
        if found is not None:
            return found
        start = stop
    raise MeasurementError("the load nodes do not balance within the injection sweeps")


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


def ramp_decisions(session, folder, vdd, start, stop, tolerance):
    # the ramp ends once the last decision is read, 450 ns after its strobe
    end = STROBE_DELAY + (STROBES - 0.5) * STROBE_PERIOD
    session.command(f"alter @iramp[pwl] = [ 0 {start:.9g} {end:.9g} {stop:.9g} ]")
    session.command("save v(xldo.out1) v(xldo.mir) v(cmp)")
    session.command(f"option reltol={tolerance:g}")
    try:
        session.command(f"tran 5n {end:.9g} 0 20n")
    except MeasurementError as error:
        if "too small" not in str(error):
            raise

        # one retry at the relative tolerance of the whole-circuit transients, since the latch's
        # regeneration can stall the step control at the tighter one
        session.command(f"option reltol={COARSE_TOLERANCE:g}")
        session.command(f"tran 5n {end:.9g} 0 20n")
    session.command(f"option reltol={FINE_TOLERANCE:g}")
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
    """Comparator offset at out1 minus mir, from a coarse and then a fine rising ramp into out1.

    The coarse ramp only brackets the decision, so it runs at the whole-circuit transients' relative
    tolerance. The fine one runs at the tighter tolerance, which moved the offset of one draw by 4 mV
    against the looser one, and it is repeated after a tight coarse ramp if it misses the decision.
    """
    for coarse in (COARSE_TOLERANCE, FINE_TOLERANCE):
        start, stop = -0.35e-6, 0.35e-6
        for _ in range(3):
            before, decided, currents = ramp_decisions(session, folder, vdd, start, stop, coarse)
            if trip_point(before, decided) is not None:
                break
            start, stop = 3 * start, 3 * stop
        else:
            raise MeasurementError("the comparator does not change its decision over the ramp")

        first = int(np.argmax(decided))
        spread = currents[first] - currents[first - 1]
        before, decided, _ = ramp_decisions(session, folder, vdd, currents[first - 1] - 0.25 * spread,
                                            currents[first] + 0.25 * spread, FINE_TOLERANCE)
        trip = trip_point(before, decided)
        if trip is not None:
            session.command("alter @iramp[pwl] = [ 0 0 1 0 ]")
            return -trip
    raise MeasurementError("the fine ramp misses the comparator's decision")


def expected_injection(code):
    return (code - 16) * NOMINAL_STEP / SWITCH_RESISTANCE


def selector_lines(vdd, codes, reach):
    """Sources that step one DC sweep of vselect through the codes, each over its own unit of vselect.

    Within unit k the code is codes[k] and a current from ref into fb sweeps over reach either side
    of where that code's balance is expected, back again in the next unit, so that the sweep's ends
    meet where the code changes. vshift moves every window by its value in microamperes.
    """
    units = [f"(u(v(select) - {k}) - u(v(select) - {k + 1}))" for k in range(len(codes))]
    lines = ["vselect select 0 -1", "vshift shift 0 0"]
    for bit in range(5):
        chosen = [unit for unit, code in zip(units, codes) if (code >> bit) & 1]
        lines.append(f"bt{bit} t{bit}_select 0 v = {vdd:g} * ({' + '.join(chosen) or '0'})")
    ramps = [f"{unit} * ({expected_injection(code):g} + {reach * (-1 if k % 2 else 1):g} * (2 * (v(select) - {k}) - 1))"
             for k, (unit, code) in enumerate(zip(units, codes))]
    lines.append("binject ref xldo.fb i = 1e-6 * v(shift) * (u(v(select)) - u(v(select) - " + str(len(codes)) + ")) + "
                 + " + ".join(ramps))
    return lines


def selected_nulls(data, codes, reach, shift):
    """Balance of each code from the selector sweep, or None where its unit holds no balance."""
    found = {}
    for k, code in enumerate(codes):
        rows = data[(data[:, 0] > k) & (data[:, 0] < k + 1)]
        injection = shift + expected_injection(code) + reach * (2 * (rows[:, 0] - k) - 1) * (-1 if k % 2 else 1)
        order = np.argsort(injection)
        found[code] = balance_crossing(injection[order], rows[order, 1], rows[order, 2])
    return found


def calibration(blocks, vdd):
    """Nulls, calibration gain and comparator offset of stage 1 in its calibration state."""
    session, folder = blocks.first, blocks.folder
    session.command(f"alter vcal dc={vdd:.9g}")
    session.command(f"alter vout2 dc={vdd:.9g}")
    session.command("alter vvout dc=0")

    # mid-scale first, then the other codes of one sweep about it, the selector stepping through them.
    # a mid-scale balance outside its first sweep means a slipped dac, whose other codes would
    # miss their windows too, so they are then found one by one
    blocks.set_code(session, 16)
    found = {code: None for code in SELECTED}
    found[16] = null_input(session, folder, 0.0)
    if abs(found[16][2]) <= SWEEPS[0][0]:
        blocks.set_code(session, 0)
        reach, points = NULL_WINDOW
        shift = found[16][2]
        session.command(f"alter vshift dc={shift * 1e6:.9g}")
        session.command("save v(xldo.out1) v(xldo.mir) v(xldo.fb) v(ref)")
        data = blocks.sweep(session, f"vselect {loop.span(0.5 / points, len(SELECTED) - 0.5 / points, 1 / points)}",
                            ["v(xldo.out1)-v(xldo.mir)", "v(xldo.fb)-v(ref)"], "nulls.txt")
        session.command("alter vselect dc=-1")
        found.update(selected_nulls(data, SELECTED, reach, shift))

    # a code whose balance lies outside its window is found on its own. each guess follows from the
    # weights measured so far, so a bit of the wrong size shows up as a wider sweep rather than a miss
    middle, gain, injection = found[16]
    resistance = middle / injection if abs(injection) > 1e-7 else SWITCH_RESISTANCE
    if found[0] is None:
        blocks.set_code(session, 0)
        found[0] = null_input(session, folder, (middle - 16 * NOMINAL_STEP) / resistance)
    step = NOMINAL_STEP
    for k in range(4):
        if found[1 << k] is None:
            blocks.set_code(session, 1 << k)
            found[1 << k] = null_input(session, folder, (found[0][0] + (1 << k) * step) / resistance)
        step = (found[1 << k][0] - found[0][0]) / (1 << k)
    nulls = {code: value[0] for code, value in found.items()}

    # comparator at the code nearest balance, held at that code's own balance: the weights only
    # predict where to sweep, since a dac whose bits do not add (a cascode out of saturation, say)
    # leaves the predicted injection tens of millivolts off, where the latch reads no offset
    weights = [nulls[1 << k] - nulls[0] for k in range(5)]
    predicted = [nulls[0] + sum(w for w, bit in zip(weights, bits(code)) if bit) for code in range(32)]
    nearest = int(np.argmin(np.abs(predicted)))
    blocks.set_code(session, nearest)
    balance = null_input(session, folder, predicted[nearest] / resistance)
    session.command(f"alter iinject dc={balance[2]:.9g}")
    comparator = comparator_offset(session, folder, vdd)
    session.command("alter iinject dc=0")
    return {
        "nulls": nulls,
        "weights": weights,
        "nearest": nearest,
        "predicted": predicted,
        "gain_calibrating": gain,
        "comparator_offset": comparator,
    }


def model_parameters(calibrated, card, op):
    """The model's card: the calibration's offsets and trim weights, and the loop from the block benches."""
    weights = calibrated["weights"]
    step = sum(abs(weight) for weight in weights) / 31

    # the shift from calibration to regulation is read at one code, and it holds the half unit that
    # only calibration carries, so half is zero
    return {
        **card,
        "vos": calibrated["nulls"][0] + 15.5 * step,
        "step": step,
        **{f"unit{k}": weight / step for k, weight in enumerate(weights)},
        "centre": 15.5,
        "half": 0.0,
        "vos_cmp": calibrated["comparator_offset"],
        "a1cal": calibrated["gain_calibrating"],
        "vop": card["beta"] * op["vout"] - loop.REFERENCE - calibrated["predicted"][op["code"]],
    }


def run_model(folder, vdd, iload, parameters):
    deck = Path(folder) / "model.sp"
    deck.write_text(model_deck(vdd, iload, parameters))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (Path(folder) / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"model run exited with {result.returncode}")
    figures = {}
    for line in (result.stdout + result.stderr).splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif FAILURE.search(line):
            raise MeasurementError(f"model run: {line.strip()}")
    for name in ("vout_error_mv", "vout_drift_mv", "trim_code", "ready_us"):
        if name not in figures:
            raise MeasurementError(f"model run printed no {name}")
    return figures


def main():
    try:
        folder, header, netlist, vdd = loop.environment()
        iload = loop.spice_number(os.environ.get("SIGNOFF_ILOAD", "5m"))
        loop.write_spiceinit(folder)
        strobe = f"PULSE(0 {vdd:g} {STROBE_DELAY:g} 2n 2n 500n {STROBE_PERIOD:g})"
        blocks = loop.Blocks(folder, header, netlist, vdd, strobe, selector_lines(vdd, SELECTED, NULL_WINDOW[0]))
        try:
            op = loop.operating_point(blocks, REGULATING_CODE, iload)
            transfers = loop.small_signal(blocks, op, sweep=BLOCK_SWEEP)
            calibrated = calibration(blocks, vdd)
        finally:
            blocks.close()
        ramp = loop.ramp_rate(folder, header, netlist, vdd)
        card, _ = loop.loop_card(transfers, op, vdd, OUTPUT_ESR, ramp)
        parameters = model_parameters(calibrated, card, op)
        figures = run_model(folder, vdd, iload, parameters)
    except (ValueError, OSError) as error:
        print(f"model_cal: {error}", file=sys.stderr)
        return 1

    print(f"vout_error_mv = {figures['vout_error_mv']:.6g}")
    print(f"vout_drift_mv = {figures['vout_drift_mv']:.6g}")
    print(f"trim_code = {figures['trim_code']:.0f}")
    print(f"ready_us = {figures['ready_us']:.6g}")
    print(f"ramp_rate_v_per_ms = {card['ramp_rate'] * 1e-3:.6g}")
    print(f"drawn_offset_mv = {calibrated['nulls'][16] * 1e3:.6g}")
    print(f"trim_step_mv = {parameters['step'] * 1e3:.6g}")
    for k in range(5):
        print(f"bit{k}_steps = {parameters[f'unit{k}']:.6g}")
    print(f"stage1_gain_calibrating = {calibrated['gain_calibrating']:.6g}")
    print(f"comparator_offset_mv = {calibrated['comparator_offset'] * 1e3:.6g}")
    print(f"stage1_gain = {card['a1']:.6g}")
    print(f"stage2_gain = {card['a2']:.6g}")
    print(f"stage2_balance_mv = {op['difference'] * 1e3:.6g}")
    print(f"pass_gm_ms = {card['gm'] * 1e3:.6g}")
    print(f"divider_ratio = {card['beta']:.6g}")
    print(f"block_vout_error_mv = {(op['vout'] - loop.TARGET) * 1e3:.6g}")
    print(f"operating_point_mv = {parameters['vop'] * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
