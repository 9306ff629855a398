#!/usr/bin/env python3
"""Datasheet curves from the run folders of a sign-off run.

Writes doc/plots/startup.png and load_step.png from the typical-corner
runs of ldo_cal and load_step. The folder names
follow signoff's spec/BENCH/RUN layout under the given run root.
"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from limora.wrdata import read_table  # noqa: E402


def find(root, bench, run):
    folder = root / "spec" / bench / run
    if not folder.is_dir():
        sys.exit(f"plot_datasheet: no run folder {folder}")
    return folder


def startup(root, out):
    folder = find(root, "ldo_cal", "tt_iload_5m")
    _, data = read_table(folder / "settle.txt", ("time", None, None))
    _, phases = read_table(folder / "phases.txt", ("time",) + (None,) * 8)
    supply = np.max(data[:, 2])
    code = sum((phases[:, 1 + bit] > supply / 2) * 2 ** bit for bit in range(5))

    # bits of one code change settle within nanoseconds of each other, so codes held under 50 ns are edges
    times, codes = [phases[0, 0]], [code[0]]
    for index in range(1, len(code)):
        if code[index] != codes[-1]:
            later = phases[index:, 0][code[index:] != code[index]]
            if len(later) and later[0] - phases[index, 0] < 50e-9:
                continue
            times.append(phases[index, 0])
            codes.append(code[index])
    times.append(phases[-1, 0])
    codes.append(codes[-1])
    figure, (output, trim) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    output.plot(data[:, 0] * 1e6, data[:, 1], label="vout")
    output.plot(data[:, 0] * 1e6, data[:, 2], label="en", alpha=0.6)
    output.plot(phases[:, 0] * 1e6, phases[:, 6] * 0.5, label="cal (scaled)", alpha=0.6)
    output.set_ylabel("V")
    output.set_title("Enable, calibration and start-up, tt, 5 mA (ea_core extracted)")
    output.legend(loc="lower right", fontsize=8)
    trim.step(np.array(times) * 1e6, codes, where="post")
    trim.set_ylabel("trim code")
    trim.set_xlabel("time (us)")
    for axis in (output, trim):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "startup.png", dpi=90)


def load_step(root, out):
    _, data = read_table(find(root, "load_step", "tt_esr_20m") / "load_step.txt", ("time", None))
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(data[:, 0] * 1e6, data[:, 1] * 1e3)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vout (mV)")
    axis.set_title("Load step 0.5 to 5 mA in 1 us, tt, 20 mOhm (extracted)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "load_step.png", dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("root", type=Path, help="signoff's folder for the configuration, e.g. build/signoff/limora")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    for plot in (startup, load_step):
        plot(args.root, args.out)


if __name__ == "__main__":
    main()
