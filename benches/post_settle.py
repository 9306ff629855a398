#!/usr/bin/env python3
"""Enable time in us, from en's 50% rising crossing to vout staying within 1% of 0.85 V.

The deck's .control writes, after a transient that runs at least 5 us past
settling (vout first, then en):

    set wr_singlescale
    set wr_vecnames
    wrdata settle.txt v(vout) v(en)
"""

import sys
from pathlib import Path

# signoff starts post scripts in the project's root, with benches/ on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from limora.post import run  # noqa: E402
from limora.settle import enable_time  # noqa: E402
from limora.wrdata import read_table  # noqa: E402


def measure(folder):
    _, data = read_table(folder / "settle.txt", ("time", None, None))
    return {"enable_us": enable_time(data[:, 0], data[:, 1], data[:, 2]) * 1e6}


if __name__ == "__main__":
    sys.exit(run(measure))
