#!/usr/bin/env python3
"""gm per microampere of one input side against the tail current, from make body-drive."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_sweep(log):
    rows = []
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("sweep "):
            fields = line.split()
            if len(fields) != 5:
                sys.exit(f"plot_body_drive: {log}: unreadable line {line!r}")
            rows.append([float(value) for value in fields[1:]])
    if len(rows) < 2:
        sys.exit(f"plot_body_drive: {log}: no sweep")
    return rows


def main(root, png):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner, colour in (("tt", "C0"), ("ss_cold", "C1"), ("ff_hot", "C2")):
        log = Path(root) / "spec" / "body_drive_sweep" / corner / "run.log"
        if not log.is_file():
            sys.exit(f"plot_body_drive: no run {log}")
        rows = read_sweep(log)
        axis.plot([r[0] for r in rows], [r[1] for r in rows], color=colour, label=f"{corner} body drive")
        axis.plot([r[2] for r in rows], [r[3] for r in rows], color=colour, linestyle="--",
                  label=f"{corner} body on source")
    axis.set_xlabel("tail current (uA)")
    axis.set_ylabel("gm per uA of one side (uS/uA)")
    axis.set_title("Input pair, ea_core extracted")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_body_drive.py RUN_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
