import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.2
PERIOD = 500e-9
CLOCK_DELAY = 250e-9
ENABLE_AT = 2.0e-6
BIAS_AT = 1.0e-6
STEP = 0.64e-3
CAL_GAIN = 33.0
COMPARATOR_EDGE = 0.5e-3
RAMP_RATE = 9.5e3
REFERENCE = 0.5
BETA = 0.5 / 0.85
NOMINAL_LOAD = 170.0

# cycles counted from the first clock edge that sees en and bias_ok high
STROBE_EDGES = [12, 15, 18, 21, 24]
CAL_FALL_EDGE = 25
READY_EDGE = 185
RESET_CODE = 16

OUTPUTS = ["cal", "start", "cmp_clk", "t0", "t1", "t2", "t3", "t4", "ready"]
SAVED = ["clk", "en", "bias_ok", "cmp", "cmp_fsm", *OUTPUTS, "vout"]


@dataclass
class Case:
    name: str
    vos: float = 0.0
    vos_cmp: float = 0.0
    load: float = NOMINAL_LOAD
    late: bool = False
    clock: bool = True
    en_drop: int = 0
    bias_drop: int = 0
    drop_length: float = 1e-6
    outcome: str = "regulated"
    problems: list = field(default_factory=list)


def cases():
    listed = []

    # offsets across the trim range and beyond both ends
    for vos in [-25e-3, -12e-3, -9.9e-3, -7.0e-3, -3.5e-3, -1.2e-3, 0.0, 0.5e-3, 2.0e-3,
                4.4e-3, 7.3e-3, 9.4e-3, 11e-3, 25e-3]:
        listed.append(Case(f"offset {vos * 1e3:+.1f} mV", vos=vos))

    # the comparator's threshold on code 12 itself, where 11 and 12 are both right
    listed.append(Case("offset +2.24 mV, threshold on a code", vos=2.24e-3))
    listed.append(Case("comparator offset 18 mV at the load nodes", vos=2.9e-3, vos_cmp=18e-3))

    # comparator output held back until late in the decide cycle
    listed.append(Case("late comparator, offset +3.3 mV", vos=3.3e-3, late=True))
    listed.append(Case("late comparator, offset -5.1 mV", vos=-5.1e-3, late=True))

    # en low for two cycles inside each phase, counted in edges of the first calibration
    for phase, edge in [("sync", 1), ("settle", 6), ("sar", 17), ("release", 90), ("hold", 170),
                        ("done", 200)]:
        listed.append(Case(f"en drop in {phase}", vos=-2.3e-3, en_drop=edge))
    listed.append(Case("bias_ok drop while regulating", vos=4.9e-3, bias_drop=200, drop_length=2e-6))

    # a shorted output never arrives, and release must end on its count
    listed.append(Case("no arrival, output shorted by 5 Ohm", vos=1.1e-3, load=5.0, outcome="short"))

    listed.append(Case("no clock", vos=1.1e-3, clock=False, outcome="off"))
    return listed


def edge_time(index):
    # clock crossings sit half a rise time plus the source's rc after each pulse start
    first = CLOCK_DELAY + 5e-9
    count = int(np.floor((ENABLE_AT - first) / PERIOD)) + index
    return first + count * PERIOD


def pwl_with_drop(rise_at, drop_edge, length):
    points = [(0.0, 0.0), (rise_at, 0.0), (rise_at + 10e-9, VDD)]
    if drop_edge:
        fall = edge_time(drop_edge) + 200e-9
        points += [(fall, VDD), (fall + 10e-9, 0.0), (fall + length, 0.0),
                   (fall + length + 10e-9, VDD)]
    return "PWL(" + " ".join(f"{t:.4g} {v:.4g}" for t, v in points) + ")"


def last_arm_estimate(case):
    if case.en_drop:
        return edge_time(case.en_drop) + 200e-9 + case.drop_length
    if case.bias_drop:
        return edge_time(case.bias_drop) + 200e-9 + case.drop_length
    return ENABLE_AT


def deck(case, image, data):
    stop = last_arm_estimate(case) + READY_EDGE * PERIOD + 22e-6
    if case.clock:
        clock = f"PULSE(0 {VDD} {CLOCK_DELAY:.4g} 10n 10n 240n {PERIOD:.4g})"
    else:
        clock = "DC 0"
    lines = [
        f"fsm_bench {case.name}",
        f".param vdd={VDD}",
        f".include {ROOT}/spice/cal_logic.spice",
        f'.model cal_logic_fsm d_cosim simulation="ivlng" sim_args=["{image}"] delay=1n',
        f".model loop_model limora_loop vos={case.vos:.6g} vos_cmp={case.vos_cmp:.6g} "
        f"step={STEP:.6g} a1cal={CAL_GAIN:.6g} vsharp={COMPARATOR_EDGE:.6g} ramp_rate={RAMP_RATE:.6g}",
        "",
        "* supply, reference and load",
        f"vsupply supply 0 {VDD}",
        "rsupply supply vin 0.1",
        f"vreference reference 0 {REFERENCE}",
        "rreference reference ref 10k",
        f"rload vout 0 {case.load:.6g}",
        "",
        "* clock, enable and bias flag through source impedance",
        f"vclk clk_source 0 {clock}",
        "rclk clk_source clk 1k",
        "cclk clk 0 100f",
        f"ven en_source 0 {pwl_with_drop(ENABLE_AT, case.en_drop, case.drop_length)}",
        "ren en_source en 1k",
        "cen en 0 100f",
        f"vbias bias_source 0 {pwl_with_drop(BIAS_AT, case.bias_drop, case.drop_length)}",
        "rbias bias_source bias_ok 1k",
        "cbias bias_ok 0 100f",
        "",
        "* logic and loop",
        "xlogic vin 0 clk en bias_ok cmp_fsm cal start cmp_clk t0 t1 t2 t3 t4 ready cal_logic",
        "nloop vin ref vout en cal start t4 t3 t2 t1 t0 cmp loop_model",
        "",
    ]
    if case.late:
        lines += [
            "* comparator decision latched on the strobe and released 420 ns later",
            "alate_in [%vd(cmp 0) %vd(cmp_clk 0)] [cmp_d strobe_d] late_in",
            "alatch cmp_d strobe_d NULL NULL late_d NULL late_latch",
            "alate_out [late_d] [late_q] late_out",
            "rlate late_q cmp_fsm 10k",
            "clate cmp_fsm 0 5p",
            f".model late_in adc_bridge in_low={VDD / 2} in_high={VDD / 2}",
            ".model late_latch d_dff clk_delay=420n",
            f".model late_out dac_bridge out_low=0 out_high={VDD} t_rise=2n t_fall=2n",
        ]
    else:
        lines += [
            "* comparator output",
            "rcmp cmp cmp_fsm 1k",
            "ccmp cmp_fsm 0 100f",
        ]
    lines += [
        "",
        ".control",
        "save " + " ".join(SAVED),
        f"tran 5n {stop:.6g} 0 50n",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {data} " + " ".join(f"v({name})" for name in SAVED),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), stop


def crossings(time, value, rising):
    above = value > VDD / 2
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (VDD / 2 - v0) * (t1 - t0) / (v1 - v0)


def code_at(wave, moment):
    code = 0
    for bit in range(5):
        if np.interp(moment, wave["time"], wave[f"t{bit}"]) > VDD / 2:
            code |= 1 << bit
    return code


def ideal_codes(case):
    """Threshold in codes, and the codes that the search may end on.

    The comparator flips when the load nodes' imbalance, a1cal (vos + step (code - 15.5)), meets
    -vos_cmp, and the search keeps the highest code below that threshold. The model's comparator
    switches over vsharp at the load nodes, so a threshold within that edge of a code may fall either
    way, and both codes next to it are accepted there. Everywhere else one code is.
    """
    threshold = 15.5 - (case.vos + case.vos_cmp / CAL_GAIN) / STEP
    tie = COMPARATOR_EDGE / (CAL_GAIN * STEP)
    below = int(np.floor(threshold))
    codes = {below}
    if threshold - below < tie:
        codes.add(below - 1)
    if below + 1 - threshold < tie:
        codes.add(below + 1)
    return threshold, sorted({min(31, max(0, code)) for code in codes})


def check(case, condition, text):
    if not condition:
        case.problems.append(text)


def unknown_samples(wave, moments):
    count = 0
    for name in OUTPUTS:
        level = np.interp(moments, wave["time"], wave[name])
        count += int(np.count_nonzero((level > 0.2 * VDD) & (level < 0.8 * VDD)))
    return count


def judge_reset(case, wave, moment, label):
    level = {name: np.interp(moment, wave["time"], wave[name]) > VDD / 2 for name in OUTPUTS}
    check(case, level["cal"] and not level["start"] and not level["cmp_clk"] and not level["ready"]
          and code_at(wave, moment) == RESET_CODE, f"outputs not at reset values {label}")


def judge(case, wave, stop):
    time = wave["time"]
    facts = {}

    check(case, time[-1] >= 0.999 * stop, f"run ended at {time[-1] * 1e6:.2f} us")
    edges = crossings(time, wave["clk"], True)
    armed = np.minimum(wave["en"], wave["bias_ok"])
    arms = crossings(time, armed, True)
    disarms = crossings(time, armed, False)

    if case.outcome == "off":
        check(case, len(edges) == 0, f"{len(edges)} clock edges without a clock")
        moments = np.arange(ENABLE_AT + 0.5e-6, stop, PERIOD / 2)
        facts["unknown"] = unknown_samples(wave, moments)
        check(case, facts["unknown"] == 0, f"{facts['unknown']} unknown output samples")
        held = Case(case.name)
        for moment in moments:
            judge_reset(held, wave, moment, "")
        check(case, not held.problems, f"outputs left reset at {len(held.problems)} of {len(moments)} samples")
        facts["vout_max"] = float(np.max(wave["vout"]))
        check(case, facts["vout_max"] < 5e-3, f"vout reached {facts['vout_max'] * 1e3:.2f} mV")
        return facts

    check(case, len(arms) >= 1, "en and bias_ok never both high")
    if not arms.size:
        return facts
    expected_arms = 2 if (case.en_drop or case.bias_drop) else 1
    check(case, len(arms) == expected_arms, f"{len(arms)} arming edges, {expected_arms} expected")
    for moment in disarms:
        judge_reset(case, wave, moment + 100e-9, f"100 ns after the reset at {moment * 1e6:.2f} us")

    # the first calibration must have reached the phase that the drop aims at
    drop_edge = case.en_drop or case.bias_drop
    if drop_edge:
        moment = edge_time(drop_edge) + 150e-9
        level = [np.interp(moment, time, wave[name]) > VDD / 2 for name in ("cal", "start", "ready")]
        if drop_edge < CAL_FALL_EDGE:
            expected = [True, False, False]
        elif drop_edge < READY_EDGE:
            expected = [False, True, False]
        else:
            expected = [False, False, True]
        check(case, level == expected, f"cal, start and ready {level} before the drop, {expected} expected")

    # edges numbered from the first one after the last arming
    arm = arms[-1]
    numbered = edges[edges > arm]
    check(case, len(numbered) > READY_EDGE + 10, f"only {len(numbered)} clock edges after arming")
    if len(numbered) <= READY_EDGE + 10:
        return facts
    judge_reset(case, wave, numbered[0] - 20e-9, "before the first edge")

    def edge_numbers(name, rising):
        numbers = []
        for moment in crossings(time, wave[name], rising):
            if moment <= arm:
                continue
            before = numbered[numbered <= moment]
            late = moment - before[-1] if before.size else np.inf
            numbers.append(len(before) if late < 150e-9 else -1)
        return numbers

    facts["strobes"] = edge_numbers("cmp_clk", True)
    check(case, facts["strobes"] == STROBE_EDGES, f"strobes at edges {facts['strobes']}")
    strobe_ends = edge_numbers("cmp_clk", False)
    check(case, strobe_ends == [n + 1 for n in STROBE_EDGES], f"strobes end at edges {strobe_ends}")
    check(case, edge_numbers("cal", False) == [CAL_FALL_EDGE] and edge_numbers("cal", True) == [],
          f"cal falls at edges {edge_numbers('cal', False)} and rises at {edge_numbers('cal', True)}")
    check(case, edge_numbers("start", True) == [CAL_FALL_EDGE]
          and edge_numbers("start", False) == [READY_EDGE],
          f"start rises at edges {edge_numbers('start', True)} and falls at {edge_numbers('start', False)}")
    check(case, edge_numbers("ready", True) == [READY_EDGE] and edge_numbers("ready", False) == [],
          f"ready rises at edges {edge_numbers('ready', True)} and falls at {edge_numbers('ready', False)}")
    facts["cal_edge"] = (edge_numbers("cal", False) or [None])[0]
    facts["ready_edge"] = (edge_numbers("ready", True) or [None])[0]

    # code taken at release and held from then on
    release = numbered[CAL_FALL_EDGE - 1] + 250e-9
    facts["code"] = code_at(wave, release)
    threshold, ideal = ideal_codes(case)
    facts["ideal"] = ideal
    within = 0 <= threshold < 32
    if not within:
        check(case, facts["code"] in ideal, f"code {facts['code']} not saturated at {ideal[0]}")
    else:
        named = " or ".join(str(code) for code in ideal)
        check(case, facts["code"] in ideal, f"code {facts['code']} against ideal {named}")
    trim_moves = sum(len(crossings(time[time > release], wave[f"t{bit}"][time > release], rising))
                     for bit in range(5) for rising in (True, False))
    check(case, trim_moves == 0, f"trim moved {trim_moves} times after release")

    moments = np.concatenate([edges + 250e-9, disarms + 100e-9])
    moments = moments[(moments > BIAS_AT + 0.5e-6) & (moments < stop)]
    facts["unknown"] = unknown_samples(wave, moments)
    check(case, facts["unknown"] == 0, f"{facts['unknown']} unknown output samples")

    # output at ready and over the last 10 us
    ready = numbered[READY_EDGE - 1] + 100e-9
    window = (time > stop - 10e-6) & (time <= stop)
    if not window.any():
        check(case, False, "no output samples in the last 10 us")
        return facts
    facts["vout"] = float(np.mean(wave["vout"][window]))
    facts["vout_ready"] = float(np.interp(ready, time, wave["vout"]))
    if case.outcome == "regulated":
        predicted = (REFERENCE + case.vos + STEP * (facts["code"] - 15)) / BETA
        check(case, abs(facts["vout"] - predicted) < 1e-3,
              f"vout {facts['vout']:.5f} V against {predicted:.5f} V for code {facts['code']}")
        check(case, abs(facts["vout_ready"] - facts["vout"]) < 0.01 * 0.85,
              f"vout {facts['vout_ready']:.5f} V at ready, not within 1% of {facts['vout']:.5f} V")
        if within:
            check(case, abs(facts["vout"] - 0.85) < 1.5 * STEP / BETA,
                  f"vout {facts['vout']:.5f} V more than one and a half steps from 0.85 V")
    else:
        check(case, facts["vout"] < 0.5, f"vout {facts['vout']:.5f} V with a shorted output")
    return facts


def read_wave(data):
    with open(data) as handle:
        names = handle.readline().split()
    if not names or names[0] != "time":
        raise ValueError(f"{data}: header {names}")
    table = np.loadtxt(data, skiprows=1, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != len(names):
        raise ValueError(f"{data}: {table.shape} table under {len(names)} names")
    wave = {"time": table[:, 0]}
    for column, name in enumerate(names[1:], start=1):
        wave[name.removeprefix("v(").removesuffix(")")] = table[:, column]
    missing = [name for name in SAVED if name not in wave]
    if missing:
        raise ValueError(f"{data}: no column for {missing}")
    return wave


def describe(case, facts):
    parts = [f"vos {case.vos * 1e3:+.2f} mV"]
    if "code" in facts:
        parts.append(f"code {facts['code']} (ideal {' or '.join(str(code) for code in facts['ideal'])})")
        parts.append(f"cal falls at edge {facts['cal_edge']}, ready at edge {facts['ready_edge']}")
    if "vout" in facts:
        parts.append(f"vout {facts['vout']:.5f} V ({facts['vout_ready']:.5f} V at ready)")
    if "vout_max" in facts:
        parts.append(f"vout at most {abs(facts['vout_max']) * 1e3:.3f} mV")
    verdict = "pass" if not case.problems else "FAIL " + "; ".join(case.problems)
    return f"{case.name}: {verdict}; " + ", ".join(parts)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="fsm_bench_"))
    work.mkdir(parents=True, exist_ok=True)
    model = ROOT / "build" / "model" / "limora_loop.osdi"
    if not model.is_file():
        sys.exit(f"{model} is missing, run make model")

    # the logic under test is compiled here from rtl/, so a patched copy runs its own logic
    image = work / "cal_fsm_cosim.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "cal_fsm_cosim", "-o", str(image),
                            str(ROOT / "rtl" / "cal_fsm.sv"), str(ROOT / "rtl" / "cal_fsm_cosim.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit("iverilog failed:\n" + build.stdout + build.stderr)

    # ngspice reads .spiceinit from its working folder, and this one loads the loop model alone
    (work / ".spiceinit").write_text(f"set num_threads=1\nosdi {model}\n")

    listed = cases()
    lines = []
    for number, case in enumerate(listed):
        stem = f"fsm_case{number:02d}"
        data = work / f"{stem}.data"
        data.unlink(missing_ok=True)
        text, stop = deck(case, image, data.name)
        (work / f"{stem}.sp").write_text(text)
        run = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=work, capture_output=True,
                             text=True, timeout=600)
        (work / f"{stem}.log").write_text(run.stdout + run.stderr)
        log = run.stdout + run.stderr
        if run.returncode != 0 or "error" in log.lower() or not data.is_file():
            sys.exit(f"ngspice failed on {case.name}, see {work / (stem + '.log')}")
        facts = judge(case, read_wave(data), stop)
        lines.append(describe(case, facts))
        data.unlink()

    (work / "fsm_bench.log").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line, file=sys.stderr)
    print(f"cases = {len(listed)}")
    print(f"failures = {sum(1 for case in listed if case.problems)}")


if __name__ == "__main__":
    main()
