#!/usr/bin/env python3
"""Loop gain at the worst point of each corner, from a run folder of the stability bench.

Prints the worst phase margin of every corner with its point, and draws
those loop gains into one figure. Corners are named on the command line,
since a corner's name may itself contain underscores.
"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from limora.stability import margins, tian_loop_gain  # noqa: E402
from limora.wrdata import read_table  # noqa: E402


def loop_gain(folder):
    _, voltage = read_table(folder / "stability_v.txt", ("frequency", None, None, None, None))
    _, current = read_table(folder / "stability_i.txt", ("frequency", None, None, None, None))
    gain = tian_loop_gain(voltage[:, 1] + 1j * voltage[:, 2], voltage[:, 3] + 1j * voltage[:, 4],
                          current[:, 1] + 1j * current[:, 2], current[:, 3] + 1j * current[:, 4])
    return voltage[:, 0], gain


def worst_points(root, corners):
    runs = sorted((root / "spec" / "stability").iterdir())
    worst = {}
    for corner in corners:
        # the longest corner name wins, so ff_cold does not take the runs of ff_cold_wcs
        mine = [run for run in runs if run.name.startswith(corner + "_")
                and not any(other != corner and other.startswith(corner) and run.name.startswith(other + "_")
                            for other in corners)]
        if not mine:
            sys.exit(f"plot_loop_gain: no stability run of corner {corner} under {root}")
        found = []
        for run in mine:
            freq, gain = loop_gain(run)
            crossings = margins(freq, gain)
            found.append((min(margin for _, margin, _ in crossings), run, freq, gain))
        worst[corner] = min(found, key=lambda item: item[0])
        print(f"{corner}: {len(found)} points, worst {worst[corner][0]:.1f} deg at "
              f"{worst[corner][1].name[len(corner) + 1:]}")
    return worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("root", type=Path, help="the --out folder of signoff sim ... stability")
    parser.add_argument("png", type=Path)
    parser.add_argument("--corners", required=True, help="corner names, with commas between them")
    args = parser.parse_args()

    worst = worst_points(args.root, args.corners.split(","))
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for corner, (margin, run, freq, gain) in worst.items():
        label = f"{corner}, {run.name[len(corner) + 1:].replace('_', ' ')}: {margin:.1f} deg"
        magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), label=label, lw=1)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), lw=1)
    magnitude.axhline(0, color="k", lw=0.5)
    magnitude.set_ylim(-60, 80)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title("Loop gain at each corner's worst point (make loop-gain)")
    magnitude.legend(fontsize=6, loc="lower left")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)


if __name__ == "__main__":
    main()
