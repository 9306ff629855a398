import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from limora import MeasurementError  # noqa: E402
from limora import loop  # noqa: E402
from limora.loop import complex_table, spice_number  # noqa: E402
from limora.noise import integrate_density  # noqa: E402
from limora.psrr import rejection_db  # noqa: E402

SWEEP = loop.SWEEP
NOISE_SWEEP = loop.NOISE_SWEEP
OP_TOLERANCE = 2e-3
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
        self.folder, self.header, self.netlist, self.vdd = loop.environment()
        loop.write_spiceinit(self.folder)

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


def digital_sources(vdd, code):
    return [f"vt{k} t{k} 0 {vdd * ((code >> k) & 1):g}" for k in range(5)]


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
    frequency, (transistor,) = complex_table(bench.folder, "whole_psrr.txt", ["transistor"])

    # block benches at their own operating point, which the whole regulator's only checks
    blocks = loop.Blocks(bench.folder, bench.header, bench.netlist, vdd)
    try:
        block_op = loop.operating_point(blocks, code, iload)
        transfers = loop.small_signal(blocks, block_op, noise=True)
    finally:
        blocks.close()
    for name in ("vout", "mir", "gate"):
        block, whole = block_op[name], op[f"op_{name}"]
        if abs(block - whole) > OP_TOLERANCE:
            raise MeasurementError(f"block benches put {name} at {block:.4f} V against {whole:.4f} V in the loop")
    ramp = loop.ramp_rate(bench.folder, bench.header, bench.netlist, vdd)
    card, errors = loop.loop_card(transfers, block_op, vdd, esr, ramp)

    # stage 1 noise at its input, white and flicker
    fn, density = noise_table(bench, "stage1_noise.txt", "inoise_spectrum")
    spectrum = (card["beta"] * density) ** 2
    (white, flicker), _ = loop.fit(fn, spectrum, lambda s, p: p[0] + p[1] / (s.imag / (2 * np.pi)),
                                   [spectrum[-1], spectrum[0] * fn[0]])
    card.update(noise_white=white, noise_flicker=flicker)

    # loop model with those parameters
    bench.run("model", model_deck(vdd, iload, code, {"model": card, "bare": {**card, "share": 0.0}}),
              files=["model_psrr.txt", "model_noise.txt"])
    fm, (model, bare) = complex_table(bench.folder, "model_psrr.txt", ["model", "bare"])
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
        "stage1_gain": card["a1"],
        "stage1_pole_mhz": card["f1"] / 1e6,
        "lag_pole_khz": card["flag_pole"] / 1e3,
        "lag_zero_khz": card["flag_zero"] / 1e3,
        "stage2_gain": card["a2"],
        "buffer_pole_mhz": card["fbuf"] / 1e6,
        "stage2_common_gain": card["a2_common"],
        "stage2_common_zero_mhz": card["fcommon_zero"] / 1e6,
        "share": card["share"],
        "share_zero_mhz": card["fshare_zero"] / 1e6,
        "share_input_mv_per_v": card["share_input"] * 1e3,
        "share_input_zero_khz": card["fshare_input"] / 1e3,
        "share_common": card["share_common"],
        "share_common_pole_mhz": card["fshare_common"] / 1e6,
        "pass_gm_ms": card["gm"] * 1e3,
        "pass_gds_ms": card["gds"] * 1e3,
        "beta": card["beta"],
        "stage1_white_nv": np.sqrt(white) * 1e9,
        "stage1_flicker_1hz_uv": np.sqrt(flicker) * 1e6,
        **errors,
        "block_vout_offset_mv": (block_op["vout"] - op["op_vout"]) * 1e3,
        "block_gate_offset_mv": (block_op["gate"] - op["op_gate"]) * 1e3,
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
