#!/usr/bin/env python3
"""Worst phase margin over every 0 dB crossing up to 1 GHz, by Tian's method.

The loop is broken at one node by a probe source with its positive terminal
on the loop's input side x and the other on the driving side y, with a
current source into x:

    vprobe x y dc 0 ac 1
    iprobe 0 x dc 0 ac 0

and the deck's .control runs the voltage and then the current injection:

    set wr_singlescale
    set wr_vecnames
    ac dec 100 1 1g
    wrdata stability_v.txt v(x) i(vprobe)
    alter vprobe acmag=0
    alter iprobe acmag=1
    ac dec 100 1 1g
    wrdata stability_i.txt v(x) i(vprobe)

A loop gain below 0 dB at the lowest frequency, at or above 0 dB at 1 GHz,
or near 180 degrees at the lowest frequency fails. A crossing where the gain
rises counts like any other.
"""

import sys
from pathlib import Path

# signoff starts post scripts in the project's root, with benches/ on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from limora import MeasurementError  # noqa: E402
from limora.post import run  # noqa: E402
from limora.stability import margins, tian_loop_gain  # noqa: E402
from limora.wrdata import read_table  # noqa: E402


def read_probe(path):
    names, data = read_table(path, ("frequency", None, None, None, None))
    if names[1] != names[2] or names[3] != names[4] or names[1] == names[3]:
        raise MeasurementError(f"{path.name} holds {names[1:]}, expected v(x) and i(vprobe) as complex vectors")
    return names[1:], data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def measure(folder):
    names_volt, freq, v_volt, i_volt = read_probe(folder / "stability_v.txt")
    names_curr, freq_curr, v_curr, i_curr = read_probe(folder / "stability_i.txt")
    if names_volt != names_curr:
        raise MeasurementError("the two probe runs hold different vectors")
    if freq.shape != freq_curr.shape or not np.allclose(freq, freq_curr, rtol=1e-9):
        raise MeasurementError("the two probe runs have different frequencies")

    found = margins(freq, tian_loop_gain(v_volt, i_volt, v_curr, i_curr))
    return {
        "pm_deg": min(margin for _, margin, _ in found),
        "crossings": len(found),
        "ugf_hz": found[0][0],
    }


if __name__ == "__main__":
    sys.exit(run(measure))
