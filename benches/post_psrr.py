#!/usr/bin/env python3
"""PSRR at 100 kHz and 1 MHz in dB, read from psrr.txt.

The deck drives VIN with `ac 1` and its .control writes, after an .ac sweep
that covers 100 kHz to 1 MHz:

    set wr_singlescale
    set wr_vecnames
    wrdata psrr.txt v(vout)
"""

import sys
from pathlib import Path

# signoff starts post scripts in the project's root, with benches/ on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from limora import MeasurementError  # noqa: E402
from limora.post import run  # noqa: E402
from limora.psrr import rejection_db  # noqa: E402
from limora.wrdata import read_table  # noqa: E402


def measure(folder):
    names, data = read_table(folder / "psrr.txt", ("frequency", None, None))
    if names[1] != names[2]:
        raise MeasurementError(f"psrr.txt holds {names[1]!r} and {names[2]!r}, expected one complex vector")
    transfer = data[:, 1] + 1j * data[:, 2]
    return {
        "psrr_100k_db": rejection_db(data[:, 0], transfer, 1e5),
        "psrr_1m_db": rejection_db(data[:, 0], transfer, 1e6),
    }


if __name__ == "__main__":
    sys.exit(run(measure))
