#!/usr/bin/env python3
"""Output noise from 10 Hz to 100 kHz by device group, in uVrms.

The deck runs `noise v(vout) vin dec 20 10 100k 1`, then `setplot noise2`
and `print all > noise_parts.txt`.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from limora import MeasurementError  # noqa: E402
from limora.noise import contributions  # noqa: E402
from limora.post import run  # noqa: E402

GROUPS = {
    "reference": r"^r?ref(_|$)",
    "divider": r"\.xdiv\.",
    "pair": r"\.xcore\.xm1[rf]\.",
    "self_cascode": r"\.xcore\.(xm[23][rf]|xr[rf])\.",
    "mirror": r"\.xcore\.xm[do]\.",
    "tail": r"\.xcore\.xtail\.",
    "gain_resistor": r"\.xcore\.",
    "trim_dac": r"\.xdac\.",
    "fb_select": r"\.xsel\.",
    "bias": r"\.xbias\.",
    "stage2_and_later": r"\.x(stage2|buffer|pass|limit|soft|bleed)",
}


def measure(folder):
    path = folder / "noise_parts.txt"
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    groups, total = contributions(path.read_text(errors="replace"), GROUPS)
    figures = {f"noise_{group}_uvrms": value * 1e6 for group, value in groups.items()}
    figures["noise_total_uvrms"] = total * 1e6
    return figures


if __name__ == "__main__":
    sys.exit(run(measure))
