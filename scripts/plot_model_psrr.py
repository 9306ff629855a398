import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def read_curves(root, file, columns):
    curves = {}
    for corner in CORNERS:
        path = Path(root) / "spec/model_psrr" / corner / file
        if not path.is_file():
            sys.exit(f"plot_model_psrr: {path} is missing")
        lines = path.read_text().splitlines()
        if not lines or lines[0].split() != list(columns):
            sys.exit(f"plot_model_psrr: {path} does not hold the columns {' '.join(columns)}")
        try:
            data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
        except ValueError:
            sys.exit(f"plot_model_psrr: {path} holds a value that is not a number")
        if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
            sys.exit(f"plot_model_psrr: {path} holds no usable curve")
        curves[corner] = data
    return curves


def plot(curves, png, ylabel, title, log_y=False):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner, data in curves.items():
        axis.plot(data[:, 0], data[:, 1], color=COLOURS[corner], label=f"{corner} transistors")
        axis.plot(data[:, 0], data[:, 2], color=COLOURS[corner], linestyle="--", label=f"{corner} model")
    axis.set_xscale("log")
    if log_y:
        axis.set_yscale("log")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=110)
    print(f"wrote {png}")


def main(root, psrr_png, noise_png):
    psrr = read_curves(root, "psrr_curves.txt", ("frequency_hz", "transistor_db", "model_db", "no_share_db"))
    plot(psrr, psrr_png, "PSRR (dB)", "PSRR at 5 mA, transistors (ea_core extracted) and loop model")
    noise = read_curves(root, "noise_curves.txt", ("frequency_hz", "transistor_nv", "model_nv"))
    plot(noise, noise_png, "output noise (nV/rtHz)", "Output noise at 5 mA, transistors and loop model",
         log_y=True)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_model_psrr.py RUN_ROOT PSRR_PNG NOISE_PNG")
    main(*sys.argv[1:])
