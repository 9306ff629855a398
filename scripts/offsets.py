#!/usr/bin/env python3
"""Amplifier offset before and after trim over the mismatch draws of a cal_offset run.

Usage: offsets.py RUN_ROOT PNG, where RUN_ROOT is the --out folder of
`signoff sim ... cal_offset --samples N`. Prints one row per draw and the
mean and sigma of both, and writes a histogram of the two distributions.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIGURE = re.compile(r"^(drawn_offset_mv|offset_left_mv|trim_code) = (\S+)$", re.MULTILINE)


def read_draws(root):
    runs = sorted(Path(root).glob("spec/cal_offset/*_sample_*/run.log"),
                  key=lambda path: int(path.parent.name.rpartition("_")[2]))
    if not runs:
        sys.exit(f"offsets: no sample runs under {root}/spec/cal_offset")
    draws = []
    for log in runs:
        found = dict(FIGURE.findall(log.read_text(errors="replace")))
        if set(found) != {"drawn_offset_mv", "offset_left_mv", "trim_code"}:
            sys.exit(f"offsets: {log} lacks a figure, found {sorted(found)}")
        try:
            draws.append((int(log.parent.name.rpartition("_")[2]), float(found["drawn_offset_mv"]),
                          float(found["offset_left_mv"]), int(float(found["trim_code"]))))
        except ValueError:
            sys.exit(f"offsets: {log} holds a figure that is not a number")
    return draws


def main(root, png):
    draws = read_draws(root)
    before = np.array([draw[1] for draw in draws])
    after = np.array([draw[2] for draw in draws])
    print("sample  before_mv  after_mv  code")
    for sample, drawn, left, code in draws:
        print(f"{sample:6d}  {drawn:9.3f}  {left:8.3f}  {code:4d}")
    print(f"draws = {len(draws)}")
    print(f"before_mean_mv = {before.mean():.3f}")
    print(f"before_sigma_mv = {before.std(ddof=1):.3f}")
    print(f"after_mean_mv = {after.mean():.3f}")
    print(f"after_sigma_mv = {after.std(ddof=1):.3f}")
    print(f"after_worst_mv = {np.abs(after).max():.3f}")

    figure, axis = plt.subplots(figsize=(6, 3.2))
    edges = np.linspace(min(before.min(), after.min()), max(before.max(), after.max()), 25)
    axis.hist(before, bins=edges, alpha=0.6, label="before trim")
    axis.hist(after, bins=edges, alpha=0.8, label="after trim")
    axis.set_xlabel("input offset (mV)")
    axis.set_ylabel("draws")
    axis.set_title(f"Amplifier offset, {len(draws)} mismatch draws, tt (cal_offset, schematic)")
    axis.legend()
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
