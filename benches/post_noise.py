#!/usr/bin/env python3
"""Output noise from 10 Hz to 100 kHz in uVrms, read from noise.txt.

The deck's .control writes, after a .noise sweep that covers 10 Hz to 100 kHz:

    setplot noise1
    set wr_singlescale
    set wr_vecnames
    wrdata noise.txt onoise_spectrum

A save list must name onoise_spectrum and onoise_total, or ngspice skips
the noise analysis.
"""

import sys
from pathlib import Path

# signoff starts post scripts in the project's root, with benches/ on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from limora.noise import integrate_density  # noqa: E402
from limora.post import run  # noqa: E402
from limora.wrdata import read_table  # noqa: E402


def measure(folder):
    _, data = read_table(folder / "noise.txt", ("frequency", "onoise_spectrum"))
    return {"vn_uvrms": integrate_density(data[:, 0], data[:, 1], 10.0, 1e5) * 1e6}


if __name__ == "__main__":
    sys.exit(run(measure))
