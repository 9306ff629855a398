import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from limora import MeasurementError  # noqa: E402
from limora.noise import integrate_density  # noqa: E402
from limora.psrr import rejection_db  # noqa: E402

SWEEP = "dec 50 10 10meg"
NOISE_SWEEP = "dec 20 10 100k"
OUTPUT_CAP = 1e-6
OUTPUT_ESL = 1e-9
ONE_POLE_BAND = 300e3
ZERO_BAND = 1e6
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FAILURE = re.compile(r"error|fail|too small|singular|abort", re.IGNORECASE)
SINGULAR = re.compile(r"^warning: singular matrix", re.IGNORECASE)
CONVERGED = re.compile(r"^note: .*stepping completed", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def failure(output):
    """First line that reports a failure, or None.

    ngspice warns of a singular matrix on its way to an operating point and then steps gmin or the
    sources. The warning counts as a failure only if no completed stepping follows it in the same stream.
    """
    pending = None
    for line in output.splitlines():
        text = line.strip()
        if SINGULAR.search(text):
            pending = pending or text
        elif CONVERGED.search(text):
            pending = None
        elif FAILURE.search(text):
            return text
    return pending


class Bench:
    def __init__(self):
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                raise MeasurementError(f"{name} is not set")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.write_spiceinit()

    def write_spiceinit(self):
        kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        model = ROOT / "build/model/limora_loop.osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        for path in [kit / name for name in KIT_OSDI] + [model]:
            if not path.is_file():
                raise MeasurementError(f"{path}: missing")
            lines.append(f"osdi '{path}'")
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def run(self, name, text, expected=(), files=()):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        for file in files:
            (self.folder / file).unlink(missing_ok=True)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasurementError(f"{deck.name}: ngspice exited with {result.returncode}, see {log.name}")
        for stream in (result.stdout, result.stderr):
            line = failure(stream)
            if line:
                raise MeasurementError(f"{deck.name}: {line}")
        values = {}
        for line in result.stdout.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    values[match.group(1)] = float(match.group(2).split(",")[0])
                except ValueError:
                    raise MeasurementError(f"{deck.name}: unparsed value in {line.strip()!r}") from None
        missing = [key for key in expected if key not in values]
        if missing:
            raise MeasurementError(f"{deck.name}: no value for {', '.join(missing)}, see {log.name}")
        return values

    def table(self, file, columns):
        path = self.folder / file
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
        frequency = data[:, 0]
        return frequency, [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(len(columns))]


def psrr_circuit():
    lines = (ROOT / "benches/psrr.sp").read_text().splitlines()
    end = next((k for k, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    if end is None:
        raise MeasurementError("benches/psrr.sp: no .control block")
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:end]]
    params = {}
    for line in body:
        if line.lower().startswith(".param"):
            for key, value in re.findall(r"(\w+)=(\S+)", line):
                params[key] = value
    for key in ("iload", "esr", "code"):
        if key not in params:
            raise MeasurementError(f"benches/psrr.sp: no .param {key}")
    return body, params


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise MeasurementError(f"unparsed number {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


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


def supply_and_enable(vdd):
    return [f"vin vin 0 {vdd:g} ac 0", "vref ref_source 0 0.5", "rref ref_source ref 10k",
            f"ven en_source 0 {vdd:g}", "ren en_source en 1k", "xbuf_en en_b en vin 0 sg13g2_buf_1"]


def digital_sources(vdd, code):
    return [f"vt{k} t{k} 0 {vdd * ((code >> k) & 1):g}" for k in range(5)]


def stage1_deck(include, op, vdd, code):
    return "\n".join([
        "stage 1 with the divider, loaded as in regulation", include,
        *supply_and_enable(vdd),
        "vcal cal 0 0",
        "vclk clk 0 0",
        "xgain_inv gain_on cal vin 0 sg13g2_inv_1",
        *digital_sources(vdd, code),
        "xbias vin 0 en_b ref pb nb bias_ok bias",
        "xsel vin 0 cal ref tap fb fb_select",
        "xcore vin 0 pb ref fb out1 mir tail well_ref well_fb gain_on ea_core",
        "xdac vin 0 nb t0 t1 t2 t3 t4 mir out1 cal trim_dac",
        "xcmp vin 0 0 out1 mir cmp comparator",
        "xstage2 vin 0 pb out1 out2 cal mir ea_stage2",
        "xsoft vin 0 pb clk cal ref tap tail mir out1 ramp soft_start",
        "xpnp_ref 0 well_ref tail pnpMPA a=22p p=120u ac=1186p pc=221u",
        "xpnp_fb 0 well_fb tail pnpMPA a=22p p=120u ac=1186p pc=221u",
        "xw_out1 out1 0 cparasitic c=10f",
        "xw_mir mir 0 cparasitic c=10f",
        "xw_fb fb 0 cparasitic c=10f",
        "xdiv vout tap 0 divider",
        "",
        "* stage 2's output and the output held where the loop puts them",
        f"vout2 out2 0 {op['op_out2']:.10g}",
        f"vout vout 0 {op['op_vout']:.10g} ac 1",
        "",
        ".control",
        "op",
        "let block_out1 = v(out1)",
        "let divider_current = -i(vout)",
        "print block_out1 divider_current",
        f"ac {SWEEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "let stage1 = v(out1, mir) / v(vout)",
        "let beta = v(tap) / v(vout)",
        "wrdata stage1.txt stage1 beta",
        "alter vout acmag=0",
        "alter vin acmag=1",
        f"ac {SWEEP}",
        "let supply = v(out1, mir) / v(vin)",
        "let common_supply = v(mir) / v(vin)",
        "wrdata stage1_supply.txt supply common_supply",
        "alter vin acmag=0",
        "alter vout acmag=1",
        "save inoise_spectrum onoise_spectrum inoise_total onoise_total",
        f"noise v(out1, mir) vout {NOISE_SWEEP}",
        "setplot previous",
        "wrdata stage1_noise.txt inoise_spectrum",
        ".endc",
        ".end",
    ]) + "\n"


def stage2_deck(include, op, vdd):
    gate = op["op_gate"]
    vout = op["op_vout"]
    return "\n".join([
        "stage 2, gate buffer and pass device, loaded as in regulation", include,
        *supply_and_enable(vdd),
        "vcal cal 0 0",
        "xbias vin 0 en_b ref pb nb bias_ok bias",
        "xstage2 vin 0 pb out1 out2 cal mir ea_stage2",
        "xbuffer vin 0 pb nb out2 gate cal gate_buffer",
        "xlimit vin 0 nb gate gate limiting current_limit",
        "xpass vin gate vout pass_device",
        "xw_out2 out2 0 cparasitic c=10f",
        "xw_gate gate 0 cparasitic c=100f",
        "",
        "* stage 1's load nodes and the output held where the loop puts them",
        f"vout1 out1 0 {op['op_out1']:.10g} ac 1",
        f"vmir mir 0 {op['op_mir']:.10g} ac 0",
        f"vout vout 0 {vout:.10g}",
        "",
        "* pass device alone at the regulating gate and output",
        f"vgate_pass gate_pass 0 {gate:.10g} ac 0",
        "xpass_alone vin gate_pass vout_pass pass_device",
        f"vout_pass vout_pass 0 {vout:.10g} ac 0",
        "",
        ".control",
        "op",
        "let block_gate = v(gate)",
        "let pass_current = i(vout_pass)",
        "print block_gate pass_current",
        f"ac {SWEEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "let stage2 = v(gate) / v(out1)",
        "wrdata stage2.txt stage2",
        "alter vmir acmag=1",
        f"ac {SWEEP}",
        "let common = v(gate)",
        "wrdata stage2_common.txt common",
        "alter vout1 acmag=0",
        "alter vmir acmag=0",
        "alter vin acmag=1",
        f"ac {SWEEP}",
        "let share = v(gate) / v(vin)",
        "wrdata share.txt share",
        "alter vin acmag=0",
        "alter vgate_pass acmag=1",
        "ac lin 1 10 10",
        "let pass_gm = -real(i(vout_pass))",
        "print pass_gm",
        "alter vgate_pass acmag=0",
        "alter vout_pass acmag=1",
        "ac lin 1 10 10",
        "let pass_gds = -real(i(vout_pass))",
        "print pass_gds",
        ".endc",
        ".end",
    ]) + "\n"


def model_deck(vdd, iload, code, cards):
    lines = ["loop model at the psrr point",
             f"vin vin 0 {vdd:g} ac 1",
             "* the model's stage 1 noise already carries the 10 kohm reference source",
             "vref ref 0 0.5",
             f"ven en_source 0 {vdd:g}",
             "ren en_source en 1k",
             "vcal cal 0 0",
             "vstart start 0 0",
             *digital_sources(vdd, code)]
    for name, card in cards.items():
        lines += [f"n{name} vin ref vout_{name} en cal start t4 t3 t2 t1 t0 cmp_{name} {name}",
                  f"rload_{name} vout_{name} 0 {0.85 / iload:.10g}",
                  f".model {name} limora_loop " + " ".join(f"{key}={value:.8g}" for key, value in card.items())]
    names = list(cards)
    lines += [".control",
              "op",
              f"ac {SWEEP}",
              "set wr_singlescale",
              "set wr_vecnames"]
    lines += [f"let {name} = v(vout_{name})" for name in names]
    lines += [f"wrdata model_psrr.txt {' '.join(names)}",
              "save onoise_spectrum onoise_total",
              f"noise v(vout_{names[0]}) vin {NOISE_SWEEP}",
              "setplot previous",
              "wrdata model_noise.txt onoise_spectrum",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def noise_table(bench, file, column):
    path = bench.folder / file
    if not path.is_file():
        raise MeasurementError(f"{file}: missing")
    lines = path.read_text().splitlines()
    if lines[0].split() != ["frequency", column]:
        raise MeasurementError(f"{file}: columns {lines[0].split()}, expected frequency {column}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasurementError(f"{file}: not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or not np.all(np.isfinite(data)) or np.any(data[:, 1] <= 0):
        raise MeasurementError(f"{file}: no usable density")
    return data[:, 0], data[:, 1]


def main():
    bench = Bench()
    vdd = bench.vdd
    circuit, params = psrr_circuit()
    iload = spice_number(params["iload"])
    esr = spice_number(params["esr"])
    code = int(round(spice_number(params["code"])))
    include = f".include {bench.header}\n.include {bench.netlist}"
    probes = {"vout": "v(vout)", **{node: f"v(xldo.{node})" for node in ("tap", "out1", "mir", "out2", "gate")}}

    # whole regulator, operating point, psrr and noise
    deck = ["whole regulator at the psrr point", include] + circuit + [".control", "op"]
    deck += [f"let op_{node} = {probe}" for node, probe in probes.items()]
    deck += [f"print op_{node}" for node in probes]
    deck += [f"ac {SWEEP}",
             "set wr_singlescale",
             "set wr_vecnames",
             "let transistor = v(vout)",
             "wrdata whole_psrr.txt transistor",
             "save onoise_spectrum onoise_total",
             f"noise v(vout) vin {NOISE_SWEEP}",
             "setplot previous",
             "wrdata whole_noise.txt onoise_spectrum",
             ".endc",
             ".end"]
    op = bench.run("whole", "\n".join(deck) + "\n", [f"op_{node}" for node in probes],
                   ["whole_psrr.txt", "whole_noise.txt"])
    frequency, (transistor,) = bench.table("whole_psrr.txt", ["transistor"])

    # block benches at that point
    first = bench.run("stage1", stage1_deck(include, op, vdd, code), ["block_out1", "divider_current"],
                      ["stage1.txt", "stage1_supply.txt", "stage1_noise.txt"])
    second = bench.run("stage2", stage2_deck(include, op, vdd),
                       ["block_gate", "pass_current", "pass_gm", "pass_gds"],
                       ["stage2.txt", "stage2_common.txt", "share.txt"])
    for name, block, whole in (("out1", first["block_out1"], op["op_out1"]),
                               ("gate", second["block_gate"], op["op_gate"])):
        if abs(block - whole) > 2e-3:
            raise MeasurementError(f"block bench puts {name} at {block:.4f} V against {whole:.4f} V in the loop")

    f1, (stage1, divided) = bench.table("stage1.txt", ["stage1", "beta"])
    _, (supply1, common_supply) = bench.table("stage1_supply.txt", ["supply", "common_supply"])
    f2, (stage2,) = bench.table("stage2.txt", ["stage2"])
    _, (common2,) = bench.table("stage2_common.txt", ["common"])
    f3, (share,) = bench.table("share.txt", ["share"])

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
    (share_dc, share_zero), error3 = fit(
        f3[band], share[band], lambda s, p: response(s, p[0], [pole_buffer], [p[1]]), [abs(share[0]), pole_buffer])

    in_band(stage1_pole=pole1, lag_pole=lag_pole, lag_zero=lag_zero, share_input_zero=zero_input,
            common_pole=pole_common, buffer_pole=pole_buffer, common_zero=common_zero, share_zero=share_zero)

    # stage 1 noise at its input, white and flicker
    fn, density = noise_table(bench, "stage1_noise.txt", "inoise_spectrum")
    spectrum = (beta * density) ** 2
    (white, flicker), _ = fit(fn, spectrum, lambda s, p: p[0] + p[1] / (s.imag / (2 * np.pi)),
                        [spectrum[-1], spectrum[0] * fn[0]])

    # loop model with those parameters
    card = {"a1": a1, "f1": pole1, "a2": a2, "flag_pole": lag_pole, "flag_zero": lag_zero,
            "fbuf": pole_buffer, "beta": beta, "share_input": share_input, "fshare_input": zero_input,
            "share_common": share_common, "fshare_common": pole_common,
            "a2_common": a2_common, "fcommon_zero": common_zero,
            "share": share_dc, "fshare_zero": share_zero, "vnom": vdd,
            "gm": second["pass_gm"], "gds": second["pass_gds"], "iop": second["pass_current"],
            "vsg_op": vdd - op["op_gate"], "vds_op": vdd - op["op_vout"],
            "rdiv": op["op_vout"] / first["divider_current"],
            "cout": OUTPUT_CAP, "esr": esr, "esl": OUTPUT_ESL,
            "noise_white": white, "noise_flicker": flicker}
    bench.run("model", model_deck(vdd, iload, code, {"model": card, "bare": {**card, "share": 0.0}}),
              files=["model_psrr.txt", "model_noise.txt"])
    fm, (model, bare) = bench.table("model_psrr.txt", ["model", "bare"])
    if fm.shape != frequency.shape or not np.allclose(fm, frequency):
        raise MeasurementError("model and transistor sweeps differ")
    fw, whole_noise = noise_table(bench, "whole_noise.txt", "onoise_spectrum")
    fo, model_noise = noise_table(bench, "model_noise.txt", "onoise_spectrum")
    if fo.shape != fw.shape or not np.allclose(fo, fw):
        raise MeasurementError("model and transistor noise sweeps differ")

    # curves for the datasheet
    with open(bench.folder / "psrr_curves.txt", "w") as out:
        out.write("frequency_hz transistor_db model_db no_share_db\n")
        for row in zip(frequency, *(-20 * np.log10(np.abs(curve)) for curve in (transistor, model, bare))):
            out.write(" ".join(f"{value:.6g}" for value in row) + "\n")
    with open(bench.folder / "noise_curves.txt", "w") as out:
        out.write("frequency_hz transistor_nv model_nv\n")
        for row in zip(fw, whole_noise * 1e9, model_noise * 1e9):
            out.write(" ".join(f"{value:.6g}" for value in row) + "\n")

    figures = {
        "stage1_gain": a1,
        "stage1_pole_mhz": pole1 / 1e6,
        "lag_pole_khz": lag_pole / 1e3,
        "lag_zero_khz": lag_zero / 1e3,
        "stage2_gain": a2,
        "buffer_pole_mhz": pole_buffer / 1e6,
        "stage2_common_gain": a2_common,
        "stage2_common_zero_mhz": common_zero / 1e6,
        "share": share_dc,
        "share_zero_mhz": share_zero / 1e6,
        "share_input_mv_per_v": share_input * 1e3,
        "share_input_zero_khz": zero_input / 1e3,
        "share_common": share_common,
        "share_common_pole_mhz": pole_common / 1e6,
        "pass_gm_ms": second["pass_gm"] * 1e3,
        "pass_gds_ms": second["pass_gds"] * 1e3,
        "beta": beta,
        "stage1_white_nv": np.sqrt(white) * 1e9,
        "stage1_flicker_1hz_uv": np.sqrt(flicker) * 1e6,
        "fit_rms_stage1": error1,
        "fit_rms_share": error3,
        "fit_rms_common": error_common,
        "fit_rms_rejection": error_rejection,
        "noise_transistor_uvrms": integrate_density(fw, whole_noise, 10.0, 1e5) * 1e6,
        "noise_model_uvrms": integrate_density(fo, model_noise, 10.0, 1e5) * 1e6,
        "psrr_100k_transistor_db": rejection_db(frequency, transistor, 1e5),
        "psrr_100k_model_db": rejection_db(frequency, model, 1e5),
        "psrr_100k_no_share_db": rejection_db(frequency, bare, 1e5),
    }
    figures["delta_db"] = abs(figures["psrr_100k_model_db"] - figures["psrr_100k_transistor_db"])
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model_psrr: {error}", file=sys.stderr)
        sys.exit(1)
