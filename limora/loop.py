"""Block benches of the regulator's loop and the loop model's parameters fitted from them.

The block decks place the regulator as spice/ldo.spice does, with the same instances in the same
order, and change only nets. The kit draws mismatch per device in netlist order, so each device takes
the same draw as in the whole-circuit benches of the same seed.
"""

import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from limora import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SWEEP = "dec 50 10 10meg"
NOISE_SWEEP = "dec 20 10 100k"
TARGET = 0.85
REFERENCE = 0.5
OUTPUT_CAP = 1e-6
OUTPUT_ESL = 1e-9
ONE_POLE_BAND = 300e3
ZERO_BAND = 1e6
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# stage 1's regulating sweep of the output, and stage 2's sweeps of out1 against mir
OUTPUT_SPAN = 20e-3
OUTPUT_STEP = 2e-3
PREROLL = 3
JUMP = 10e-3
INPUT_SPAN = 0.032
INPUT_STEP = 4e-3
FINE_STEP = 0.5e-3
MIR_SPAN = 1e-3
WALKS = 4
SLOPE_TOLERANCE = 0.05

# the soft start's ramp after cal falls, read between two levels at node ramp
CLOCK = "PULSE(0 {vdd:g} 0 10n 10n 240n 500n)"
RELEASE = 0.5e-6
RAMP_STOP = 60e-6
RAMP_LEVELS = (0.1, 0.3)
RAMP_METHODS = ("trap", "gear")
TAIL_ABOVE_INPUTS = 0.45
LOAD_NODES = 0.4

FAILURE = re.compile(r"^error\b|\berror:|doanalyses|aborted|too small|no convergence|"
                     r"transient op failed|cannot", re.IGNORECASE)
SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
CONVERGED = re.compile(r"stepping completed", re.IGNORECASE)
STOPPED = re.compile(r"condition met: stop", re.IGNORECASE)
HALTED = "doAnalyses: Too many iterations without convergence"
PROMPT = re.compile(r"^ngspice \d+ -> ")
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")


def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    return folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumkg])?", str(text).strip().lower())
    if not match:
        raise MeasurementError(f"unparsed number {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    model = ROOT / "build/model/limora_loop.osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for path in [kit / name for name in KIT_OSDI] + [model]:
        if not path.is_file():
            raise MeasurementError(f"{path}: missing")
        lines.append(f"osdi '{path}'")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def failure(lines):
    """First line that reports a failure, or None.

    ngspice warns of a singular matrix on its way to an operating point and then steps gmin or the
    sources. The warning counts as a failure only if no completed stepping follows it. A transient
    halted by its stop condition is reported as failing to converge, and that one report is forgiven
    after the condition's own notice.
    """
    pending, stopped = None, False
    for line in lines:
        text = PROMPT.sub("", line.strip())
        if text.startswith(("echo", "alter", "option", "Warning: redefinition of .subckt")):
            continue
        if SINGULAR.search(text):
            pending = pending or text
        elif CONVERGED.search(text):
            pending = None
        elif STOPPED.search(text):
            stopped = True
        elif stopped and text == HALTED:
            stopped = False
        elif FAILURE.search(text):
            return text
    return pending


class Session:
    """An ngspice process in pipe mode, one command at a time."""

    def __init__(self, deck, folder, log):
        self.folder = Path(folder)
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.log = open(self.folder / log, "w")
        self.command("set num_threads=1")

    def command(self, text):
        self.process.stdin.write(f"{text}\necho @@end\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise MeasurementError(f"ngspice ended during: {text}")
            self.log.write(line)
            if line.strip() == "@@end":
                break
            lines.append(line.rstrip())
        self.log.write(f"@@ {time.perf_counter():.2f} s\n")
        found = failure(lines)
        if found:
            raise MeasurementError(f"{text}: {found}")
        return lines

    def write(self, file, expressions):
        (self.folder / file).unlink(missing_ok=True)
        self.command("set wr_singlescale")
        self.command("set wr_vecnames")
        self.command(f"wrdata {file} " + " ".join(expressions))

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()


# netlists

def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def subckt_ports(*texts):
    ports = {}
    for text in texts:
        for line in joined_lines(text):
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                ports[fields[1].lower()] = [field for field in fields[2:] if "=" not in field]
    return ports


def regulator(name, ports, rewire=None, exposed=(), source=None):
    """ldo_analog as subcircuit `name`, with some nets renamed and some inner nets made ports.

    `rewire` maps a block's subcircuit name to {port: net} for its one instance. Instances keep their
    names and order, and exposed nets follow ldo_analog's own ports.
    """
    rewire = {cell.lower(): change for cell, change in (rewire or {}).items()}
    text = (source or ROOT / "spice" / "ldo.spice").read_text()
    body, header, done = [], None, set()
    for line in joined_lines(text):
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1].lower() == "ldo_analog":
            header = fields
            continue
        if header is None:
            continue
        if keyword == ".ends":
            break
        if keyword.startswith("x"):
            cell = next((field.lower() for k, field in enumerate(fields[1:], start=1)
                         if field.lower() in ports and len(ports[field.lower()]) == k - 1), None)
            if cell in rewire:
                if cell in done:
                    raise MeasurementError(f"ldo_analog places {cell} more than once")
                for port, net in rewire[cell].items():
                    if port not in ports[cell]:
                        raise MeasurementError(f"{cell} has no port {port}")
                    fields[1 + ports[cell].index(port)] = net
                done.add(cell)
        body.append(" ".join(fields))
    if header is None:
        raise MeasurementError("spice/ldo.spice holds no ldo_analog")
    missing = set(rewire) - done
    if missing:
        raise MeasurementError(f"ldo_analog places no {', '.join(sorted(missing))}")
    nets = {field for line in body for field in line.split()[1:]}
    for net in exposed:
        if net not in nets:
            raise MeasurementError(f"ldo_analog has no net {net}")
    return "\n".join([" ".join([".subckt", name, *header[2:], *exposed]), *body, f".ends {name}"]) + "\n"


def bits(code):
    return [(code >> k) & 1 for k in range(5)]


def common_lines(vdd, code, cal, selected=False):
    lines = [f"vin vin 0 {vdd:g} ac 0",
             "vref ref_source 0 0.5",
             "rref ref_source ref 10k",
             "cref_pin ref 0 1p",
             f"ven en_source 0 {vdd:g}",
             "ren en_source en 1k",
             "vclk clk_source 0 0",
             "rclk clk_source clk 1k",
             f"vcal cal_d 0 {vdd * cal:g}",
             "vstart start_d 0 0"]
    lines += [f"vt{k} t{k}_d {f't{k}_select' if selected else '0'} {vdd * bit:g}" for k, bit in enumerate(bits(code))]
    return lines


REGULATOR_PORTS = "vin 0 ref vout {sense} en clk cal_d start_d cmp_clk_d t0_d t1_d t2_d t3_d t4_d en_b clk_b bias_ok cmp"


def stage1_deck(header, netlist, ports, vdd, strobe, extra=()):
    """Stage 1 with its trim DAC, comparator, soft start and the divider, stage 2's output held.

    `strobe` is the comparator clock's PULSE, for the calibration's decisions. Lines in `extra` that
    drive nodes t0_select to t4_select add to the trim bits' own sources.
    """
    lines = common_lines(vdd, 16, 1, selected=bool(extra)) + list(extra)
    return "\n".join([
        "stage 1 in the regulator, stage 2's output held",
        f".include {header}",
        f".include {netlist}",
        regulator("ldo_stage1", ports, exposed=["out2"]),
        "* the first instance, as the regulator is in the whole-circuit decks",
        "xldo " + REGULATOR_PORTS.format(sense="vout") + " out2 ldo_stage1",
        *lines,
        f"vcmpclk cmp_clk_d 0 {strobe}",
        f"vout2 out2 0 {vdd:g}",
        "vvout vout 0 0 ac 0",
        "",
        "* probes",
        "* the floating source moves fb against ref through the closed reference switch and leaves ref's",
        "* own current unchanged, so fb minus ref is the differential input",
        "iinject ref xldo.fb dc 0",
        "iramp 0 xldo.out1 PWL(0 0 1 0)",
        ".end",
    ]) + "\n"


def stage2_deck(header, netlist, ports, vdd):
    """Stage 2, the gate buffer, the current limit and the pass device, with out1 and mir driven."""
    return "\n".join([
        "stage 2 in the regulator, its inputs driven",
        f".include {header}",
        f".include {netlist}",
        regulator("ldo_stage2", ports, rewire={"ea_stage2": {"in": "stage2_in", "mir": "stage2_mir"}},
                  exposed=["stage2_in", "stage2_mir", "ramp"]),
        "* the first instance, as the regulator is in the whole-circuit decks",
        "xldo " + REGULATOR_PORTS.format(sense="sense") + " stage2_in stage2_mir ramp ldo_stage2",
        *common_lines(vdd, 16, 0),
        "vcmpclk cmp_clk_d 0 0",
        "",
        "* out1 floats on mir, so one source drives the difference and the other the common mode",
        "vstage2_mir stage2_mir 0 0.3 ac 0",
        "vstage2_in stage2_in stage2_mir 0 ac 0",
        f"vvout vout 0 {TARGET} ac 0",
        f"vsense sense 0 {TARGET}",
        "",
        "* the soft start's ramp at vin, where it rests while regulating. stage 1 runs open here, so the",
        "* sweeps put out1 far from mir, and the overload tracker would otherwise pull the ramp onto the tap",
        "vramp ramp vin 0",
        ".end",
    ]) + "\n"


def ramp_deck(header, netlist, vdd):
    """The soft start with its bias after cal falls, the output cold and the loop ideal."""
    edge = RELEASE + 2e-9
    return "\n".join([
        "soft start after release, with its bias",
        f".include {header}",
        f".include {netlist}",
        "xbias vin 0 vin ref pb nb bias_ok bias",
        "xbuf_clk clk_b clk vin 0 sg13g2_buf_1",
        "xsoft vin 0 pb clk_b cal ref tap tail mir out1 ramp soft_start",
        f"vin vin 0 {vdd:g}",
        "vref ref_source 0 0.5",
        "rref ref_source ref 10k",
        "cref_pin ref 0 1p",
        f"vclk clk_source 0 {CLOCK.format(vdd=vdd)}",
        "rclk clk_source clk 1k",
        f"vcal cal 0 PWL(0 {vdd:g} {RELEASE:g} {vdd:g} {edge:g} 0)",
        "",
        "* the output starts cold, and the loop holds fb on the ramp, so stage 1's tail follows the ramp",
        "* by the pair's gate-source voltage, as the third input's source does in the regulator",
        "vtap tap 0 0",
        f"vshift shift 0 {TAIL_ABOVE_INPUTS:g}",
        "etail tail shift ramp 0 1",
        f"vload out1 0 {LOAD_NODES:g}",
        "vmir mir out1 0",
        ".end",
    ]) + "\n"


def ramp_rate(folder, header, netlist, vdd):
    """The soft start's slope in V/s at node ramp, from its crossings of RAMP_LEVELS.

    The ramp and the tap share one scale, since the loop drives the tap toward the lower of the ramp
    and REF. The model's soft node ramps toward REF on that scale too, so the slope needs no scaling.
    """
    folder = Path(folder)
    (folder / "ramp.sp").write_text(ramp_deck(header, netlist, vdd))

    # the bias block's enable inverter stopped gear integration at tt and ss_cold, and the trapezoidal
    # rule on one draw at tt, each with a time step too small, so a stopped run is tried once more by
    # the other rule in a fresh session
    for attempt, method in enumerate(RAMP_METHODS):
        session = Session(folder / "ramp.sp", folder, f"ramp_{method}.log")
        try:
            session.command(f"option reltol=1e-3 noinit method={method}")
            session.command("save v(ramp)")
            session.command(f"stop when v(ramp) > {RAMP_LEVELS[1]:g}")
            session.command(f"tran 10n {RAMP_STOP:g}")
            session.write("ramp.txt", ["v(ramp)"])
            break
        except MeasurementError as error:
            if "too small" not in str(error) or attempt == len(RAMP_METHODS) - 1:
                raise
        finally:
            session.close()
    data = np.loadtxt(folder / "ramp.txt", skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise MeasurementError(f"ramp.txt: {data.shape} values, expected time and ramp")
    seconds, ramp = data[:, 0], data[:, 1]

    # first crossing of each level after release
    crossings = []
    for level in RAMP_LEVELS:
        above = np.flatnonzero((ramp[1:] >= level) & (ramp[:-1] < level) & (seconds[1:] > RELEASE))
        if above.size == 0:
            raise MeasurementError(f"the soft start's ramp does not reach {level} V within {RAMP_STOP * 1e6:g} us")
        i = int(above[0])
        crossings.append(seconds[i] + (level - ramp[i]) * (seconds[i + 1] - seconds[i]) / (ramp[i + 1] - ramp[i]))
    if crossings[1] <= crossings[0]:
        raise MeasurementError("the soft start's ramp does not rise between its levels")
    return (RAMP_LEVELS[1] - RAMP_LEVELS[0]) / (crossings[1] - crossings[0])


class Blocks:
    """Both block benches of one draw, each an ngspice session on its own deck."""

    def __init__(self, folder, header, netlist, vdd, strobe="0", extra=()):
        self.folder = Path(folder)
        self.vdd = vdd
        ports = subckt_ports(Path(netlist).read_text())
        decks = {"stage1": stage1_deck(header, netlist, ports, vdd, strobe, extra),
                 "stage2": stage2_deck(header, netlist, ports, vdd)}
        for name, text in decks.items():
            (self.folder / f"{name}.sp").write_text(text)
        self.first = Session(self.folder / "stage1.sp", folder, "stage1.log")
        try:
            self.second = Session(self.folder / "stage2.sp", folder, "stage2.log")
        except MeasurementError:
            self.first.close()
            raise
        for session in (self.first, self.second):
            session.command("option rshunt=1e12 noinit")

    def close(self):
        for session in (self.first, self.second):
            session.close()

    def set_code(self, session, code):
        for k, bit in enumerate(bits(code)):
            session.command(f"alter vt{k} dc={self.vdd * bit:.9g}")

    def sweep(self, session, sweep, expressions, file):
        """Points of a DC sweep in sweep order."""
        session.command(f"dc {sweep}")
        session.write(file, expressions)
        data = np.loadtxt(self.folder / file, skiprows=1, ndmin=2)
        if data.shape[1] != 1 + len(expressions):
            raise MeasurementError(f"{file}: {data.shape[1]} columns, expected {1 + len(expressions)}")
        return data


def span(start, stop, step):
    return f"{start:.9g} {stop:.9g} {step:.9g}"


def level_crossing(x, y, level):
    """Where y crosses level once between samples, as the index before it and the fraction, or None."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    above = y > level
    changes = np.flatnonzero(above[:-1] != above[1:])
    if len(changes) == 0:
        return None
    if len(changes) > 1:
        raise MeasurementError("the swept figure crosses its level more than once")
    i = int(changes[0])
    fraction = (level - y[i]) / (y[i + 1] - y[i])
    return i, fraction


def settled(data, column):
    """Sweep points less those before the first solution settled, checked for jumps.

    A sweep's first point is solved from scratch, and a regulating stage 1 has landed there with its
    load nodes empty and its tail below the inputs, leaving that state over the next points. Each
    sweep therefore starts PREROLL steps early and drops those points, and no later point may jump.
    """
    data = data[PREROLL:]
    if np.any(np.abs(np.diff(data[:, column])) > JUMP):
        raise MeasurementError("a block sweep jumps between operating points")
    return data


def near_crossing(x, y, found, columns):
    """Values of the columns where y crosses zero, by cubics in y through the points about the crossing."""
    i = found[0]
    near = slice(max(0, i - 1), min(len(y), i + 3))
    order = min(3, len(y[near]) - 1)
    values = [float(np.polyval(np.polyfit(y[near], column[near], order), 0.0)) for column in (x, *columns)]
    slope = 1 / np.polyval(np.polyder(np.polyfit(y[near], x[near], order)), 0.0)
    return values, float(slope)


def stage2_balance(blocks, mir, vout, iload, guess=None):
    """out1 minus mir at which the pass device carries the load and the divider, with mir held.

    Returns the difference, out2, the gate, the excess current's slope against the difference and the
    divider's current there. A guess replaces the coarse sweep by a coarse step either side of it.
    """
    session = blocks.second
    session.command(f"alter vvout dc={vout:.9g}")
    session.command(f"alter vsense dc={vout:.9g}")
    session.command(f"alter vstage2_mir dc={mir:.9g}")
    session.command("save i(vvout) i(vsense) v(xldo.out2) v(xldo.gate)")
    load = vout / (TARGET / iload)

    def excess(start, stop, step, file):
        data = blocks.sweep(session, "vstage2_in " + span(start, stop, step),
                            ["i(vvout)", "i(vsense)", "v(xldo.out2)", "v(xldo.gate)"], file)

        # the divider draws from vsense, so its current is -i(vsense). the current's logarithm bends
        # far less than the current over a step, so the balance is found on it
        return data, np.log(np.maximum(data[:, 1], 1e-12) / (load - data[:, 2]))

    found = None
    if guess is not None:
        data, above = excess(guess - INPUT_STEP, guess + INPUT_STEP, FINE_STEP, "stage2_fine.txt")
        found = level_crossing(data[:, 0], above, 0.0)
    if found is None:
        centre = 0.0
        for _ in range(WALKS):
            data, above = excess(centre - INPUT_SPAN, centre + INPUT_SPAN, INPUT_STEP, "stage2_coarse.txt")
            found = level_crossing(data[:, 0], above, 0.0)
            if found is not None:
                break
            centre += 2 * INPUT_SPAN * (1 if above[-1] < 0 else -1)
        else:
            raise MeasurementError("the pass device does not reach its load over the stage-2 sweeps")

        # a coarse step's interpolation error moved stage 2's gain by 5% at ss_cold, where it runs in triode
        low, high = data[found[0], 0] - FINE_STEP * 2, data[found[0] + 1, 0] + FINE_STEP * 2
        data, above = excess(low, high, FINE_STEP, "stage2_fine.txt")
        found = level_crossing(data[:, 0], above, 0.0)
        if found is None:
            raise MeasurementError("the fine stage-2 sweep misses the load")
    (difference, divider, out2, gate), slope = near_crossing(data[:, 0], above, found,
                                                             [-data[:, 2], data[:, 3], data[:, 4]])
    return {"mir": mir, "load": load, "difference": difference, "out2": out2, "gate": gate,
            "slope": slope * (load + divider), "divider": divider}


def stage1_window(blocks, centre):
    """Output, out1 minus mir and mir over one window of held divider inputs.

    Stage 2's bench holds stage 1 regulating, its load nodes free of stage 2's inputs, which draw no
    DC current, so the window is read there and stage 1's own bench keeps a history of regulating
    solutions only.
    """
    session = blocks.second
    session.command("save v(xldo.out1) v(xldo.mir)")
    start = centre - OUTPUT_SPAN - PREROLL * OUTPUT_STEP
    data = blocks.sweep(session, "vsense " + span(start, centre + OUTPUT_SPAN, OUTPUT_STEP),
                        ["v(xldo.out1)-v(xldo.mir)", "v(xldo.mir)"], "stage1_regulating.txt")
    return settled(data, 2)


def operating_point(blocks, code, iload):
    """The loop's operating point from the two block benches alone.

    Stage 2 gives the out1 minus mir that puts the load and the divider's current through the pass
    device, and stage 1 the output at which its load nodes reach that difference. Stage 2 is read
    again at stage 1's mir until the two agree within MIR_SPAN.
    """
    blocks.set_code(blocks.second, code)
    centre = TARGET
    window = stage1_window(blocks, centre)
    mir = float(np.interp(TARGET, window[:, 0], window[:, 2]))
    second = stage2_balance(blocks, mir, TARGET, iload)
    for _ in range(2 * WALKS):
        axis, swept, mir_axis = window[:, 0], window[:, 1], window[:, 2]

        # stage 2's balance moves with the output through the load and divider currents
        shift = axis / (TARGET / iload) - second["load"] + second["divider"] * (axis / TARGET - 1)
        needed = second["difference"] + shift / second["slope"]
        found = level_crossing(axis, needed - swept, 0.0)
        if found is None:
            centre += 2 * OUTPUT_SPAN * (1 if swept[-1] > needed[-1] else -1)
            window = stage1_window(blocks, centre)
            continue
        (vout, mir, difference), slope = near_crossing(axis, needed - swept, found, [mir_axis, needed])
        if abs(mir - second["mir"]) <= MIR_SPAN:
            break
        second = stage2_balance(blocks, mir, TARGET, iload, second["difference"])
    else:
        raise MeasurementError(f"stage 1 and stage 2 do not meet within {(2 * WALKS - 1) * OUTPUT_SPAN * 1e3:.0f} "
                               f"mV of {TARGET} V")

    divider_current = second["divider"] * vout / TARGET
    stage2_slope = (needed[-1] - needed[0]) / (axis[-1] - axis[0])
    return {"vout": vout, "mir": mir, "stage2_mir": second["mir"], "difference": difference,
            "out2": second["out2"], "gate": second["gate"],
            "pass_current": vout / (TARGET / iload) + divider_current, "divider_current": divider_current,
            "stage1_slope": stage2_slope - slope, "code": code}


# small-signal benches at the operating point

def complex_table(folder, file, columns):
    path = Path(folder) / file
    if not path.is_file():
        raise MeasurementError(f"{file}: missing")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasurementError(f"{file}: not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 1 + 2 * len(columns):
        raise MeasurementError(f"{file}: {data.shape} values, expected {len(columns)} complex columns")
    if names[0] != "frequency" or names[1::2] != list(columns):
        raise MeasurementError(f"{file}: columns {names}, expected {columns}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{file}: non-finite value")
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(len(columns))]


def small_signal(blocks, op, noise=False, sweep=SWEEP):
    """Transfers of both benches about the operating point.

    Each AC analysis solves its operating point from scratch, so stage 1's low-frequency gain is
    checked against the slope of the DC sweep that found the point.
    """
    first, second = blocks.first, blocks.second
    folder = blocks.folder

    first.command("alter vcal dc=0")
    first.command("alter iinject dc=0")
    blocks.set_code(first, op["code"])
    first.command(f"alter vvout dc={op['vout']:.9g}")
    first.command(f"alter vout2 dc={op['out2']:.9g}")
    first.command("save all")
    first.command("alter vvout acmag=1")
    first.command(f"ac {sweep}")
    first.command("let stage1 = v(xldo.out1, xldo.mir) / v(vout)")
    first.command("let beta = v(xldo.tap) / v(vout)")
    first.command("let output = i(vvout) / v(vout)")
    first.write("stage1.txt", ["stage1", "beta", "output"])
    first.command("alter vvout acmag=0")
    first.command("alter vin acmag=1")
    first.command(f"ac {sweep}")
    first.command("let supply = v(xldo.out1, xldo.mir) / v(vin)")
    first.command("let common_supply = v(xldo.mir) / v(vin)")
    first.write("stage1_supply.txt", ["supply", "common_supply"])
    first.command("alter vin acmag=0")
    if noise:
        first.command("alter vvout acmag=1")
        first.command(f"noise v(xldo.out1, xldo.mir) vvout {NOISE_SWEEP}")
        first.command("setplot previous")
        first.write("stage1_noise.txt", ["inoise_spectrum"])
        first.command("alter vvout acmag=0")

    second.command(f"alter vvout dc={op['vout']:.9g}")
    second.command(f"alter vsense dc={op['vout']:.9g}")
    second.command(f"alter vstage2_mir dc={op['stage2_mir']:.9g}")
    second.command(f"alter vstage2_in dc={op['difference']:.9g}")
    second.command("save all")
    second.command("alter vstage2_in acmag=1")
    second.command(f"ac {sweep}")
    second.command("let stage2 = v(xldo.gate)")
    second.command("let pass = i(vvout) / v(xldo.gate)")
    second.write("stage2.txt", ["stage2", "pass"])
    second.command("alter vstage2_in acmag=0")
    second.command("alter vstage2_mir acmag=1")
    second.command(f"ac {sweep}")
    second.command("let common = v(xldo.gate)")
    second.write("stage2_common.txt", ["common"])
    second.command("alter vstage2_mir acmag=0")
    second.command("alter vin acmag=1")
    second.command(f"ac {sweep}")
    second.command("let share = v(xldo.gate) / v(vin)")
    second.write("share.txt", ["share"])
    second.command("alter vin acmag=0")

    stage1 = complex_table(folder, "stage1.txt", ["stage1", "beta", "output"])
    stage2 = complex_table(folder, "stage2.txt", ["stage2", "pass"])
    _, (gain1, divided, output) = stage1
    _, (gain2, pass_transfer) = stage2
    if abs(gain1[0].real / op["stage1_slope"] - 1) > SLOPE_TOLERANCE:
        raise MeasurementError(f"stage 1's gain at {sweep.split()[2]} Hz, {gain1[0].real:.4g}, departs from "
                               f"its DC slope, {op['stage1_slope']:.4g}, so its AC operating point differs")

    # the held output also feeds the divider, whose conductance is its current over the output
    return {
        "stage1": (stage1[0], [gain1, divided]),
        "stage1_supply": complex_table(folder, "stage1_supply.txt", ["supply", "common_supply"]),
        "stage2": (stage2[0], [gain2]),
        "stage2_common": complex_table(folder, "stage2_common.txt", ["common"]),
        "share": complex_table(folder, "share.txt", ["share"]),
        "pass_gm": -float(pass_transfer[0].real),
        "pass_gds": -float(output[0].real) - op["divider_current"] / op["vout"],
    }


# fits

def fit(frequency, measured, shape, start):
    """Least squares in log magnitude and phase over log parameters."""
    s = 2j * np.pi * frequency
    target = np.log(measured)

    def residual(p):
        with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
            error = np.log(shape(s, np.exp(p))) - target
        error = error.real + 1j * np.angle(np.exp(1j * error.imag))
        return np.concatenate([error.real, error.imag])

    p = np.log(np.asarray(start, dtype=float))
    damping = 1e-3
    cost = np.sum(residual(p) ** 2)
    for _ in range(200):
        r = residual(p)
        jacobian = np.empty((r.size, p.size))
        for k in range(p.size):
            dp = np.zeros_like(p)
            dp[k] = 1e-6
            jacobian[:, k] = (residual(p + dp) - r) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
        trial = np.sum(residual(p + step) ** 2)
        if trial < cost:
            p, damping = p + step, damping / 3
            if cost - trial < 1e-12 * (1 + cost):
                cost = trial
                break
            cost = trial
        else:
            damping *= 10
            if damping > 1e12:
                break
    if not np.all(np.isfinite(p)) or not np.isfinite(cost):
        raise MeasurementError("fit did not converge")
    return np.exp(p), np.sqrt(cost / frequency.size)


def in_band(**frequencies):
    for name, value in frequencies.items():
        if not 1.0 <= value <= 1e9:
            raise MeasurementError(f"fitted {name} of {value:.3g} Hz lies outside 1 Hz to 1 GHz")


def response(s, gain, poles, zeros=()):
    value = gain * np.ones_like(s)
    for pole in poles:
        value = value / (1 + s / (2 * np.pi * pole))
    for zero in zeros:
        value = value * (1 + s / (2 * np.pi * zero))
    return value


def corner_frequency(frequency, magnitude, level):
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        return frequency[-1]
    return frequency[below[0]]


def loop_card(transfers, op, vdd, esr, ramp):
    """The loop model's parameters from the block transfers and the soft start's slope, and the fits' residuals."""
    f1, (stage1, divided) = transfers["stage1"]
    _, (supply1, common_supply) = transfers["stage1_supply"]
    f2, (stage2,) = transfers["stage2"]
    _, (common2,) = transfers["stage2_common"]
    f3, (share,) = transfers["share"]

    # out1 minus mir with the lag network, and its supply share referred to the input
    beta = float(divided[0].real)
    gain1 = -stage1 / beta
    level = corner_frequency(f1, np.abs(gain1), 0.7 * abs(gain1[0]))
    (a1, lag_pole, lag_zero, pole1), error1 = fit(
        f1, gain1, lambda s, p: response(s, p[0], [p[1], p[3]], [p[2]]), [abs(gain1[0]), level, 3 * level, 1e7])
    (share_input, zero_input), _ = fit(
        f1, supply1 / gain1, lambda s, p: response(s, p[0], [], [p[1]]), [abs(supply1[0] / gain1[0]), 1e6])

    # stage 1's common mode at mir, a gain with one pole
    (share_common, pole_common), error_common = fit(
        f1, common_supply, lambda s, p: response(s, p[0], [p[1]]), [abs(common_supply[0]), 1e7])

    # stage 2 and the buffer, one pole below the gate follower's peaking
    band = f2 <= ONE_POLE_BAND
    (a2, pole_buffer), _ = fit(
        f2[band], -stage2[band], lambda s, p: response(s, p[0], [p[1]]), [abs(stage2[0]), 1e7])

    # the common mode and the supply share pass the same buffer pole, and each adds a zero of its own.
    # fit them only up to a decade above 100 khz, since the follower's peaking above that needs more
    # poles than the loop sees
    band = f2 <= ZERO_BAND
    sign = np.sign(-common2[0].real)
    if sign == 0:
        raise MeasurementError("stage 2's common-mode gain has no sign at the sweep's start")
    (a2_common, common_zero), error_rejection = fit(
        f2[band], -sign * common2[band], lambda s, p: response(s, p[0], [pole_buffer], [p[1]]),
        [abs(common2[0]), pole_buffer])
    a2_common *= sign
    band = f3 <= ZERO_BAND
    (share_dc, share_zero), error_share = fit(
        f3[band], share[band], lambda s, p: response(s, p[0], [pole_buffer], [p[1]]), [abs(share[0]), pole_buffer])

    in_band(stage1_pole=pole1, lag_pole=lag_pole, lag_zero=lag_zero, share_input_zero=zero_input,
            common_pole=pole_common, buffer_pole=pole_buffer, common_zero=common_zero, share_zero=share_zero)

    card = {"a1": a1, "f1": pole1, "a2": a2, "flag_pole": lag_pole, "flag_zero": lag_zero,
            "fbuf": pole_buffer, "beta": beta, "share_input": share_input, "fshare_input": zero_input,
            "share_common": share_common, "fshare_common": pole_common,
            "a2_common": a2_common, "fcommon_zero": common_zero,
            "share": share_dc, "fshare_zero": share_zero, "vnom": vdd,
            "gm": transfers["pass_gm"], "gds": transfers["pass_gds"], "iop": op["pass_current"],
            "vsg_op": vdd - op["gate"], "vds_op": vdd - op["vout"],
            "rdiv": op["vout"] / op["divider_current"],
            "cout": OUTPUT_CAP, "esr": esr, "esl": OUTPUT_ESL, "ramp_rate": ramp}
    errors = {"fit_rms_stage1": error1, "fit_rms_share": error_share, "fit_rms_common": error_common,
              "fit_rms_rejection": error_rejection}
    return card, errors
