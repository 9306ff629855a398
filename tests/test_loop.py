import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from limora import MeasurementError  # noqa: E402
from limora import loop  # noqa: E402

CELLS = """.subckt amp vin vss in out
+ bias
.ends amp
.subckt load a b
.ends load
"""

REGULATOR = """.subckt ldo_analog vin vss in out
* first stage
x1 vin vss in mid pb amp
x2 mid vss load
xw mid vss cparasitic c=10f
x3 vin vss mid out nb amp ; second stage
.ends ldo_analog
"""


def regulator(tmp_path, *args, **kwargs):
    source = tmp_path / "ldo.spice"
    source.write_text(REGULATOR)
    return loop.regulator(*args, source=source, **kwargs)


def test_ports_across_continuation_lines():
    ports = loop.subckt_ports(CELLS)
    assert ports == {"amp": ["vin", "vss", "in", "out", "bias"], "load": ["a", "b"]}


def test_copy_keeps_every_instance_in_order(tmp_path):
    text = regulator(tmp_path, "copy", loop.subckt_ports(CELLS))
    lines = text.splitlines()
    assert lines[0] == ".subckt copy vin vss in out"
    assert [line.split()[0] for line in lines[1:-1]] == ["x1", "x2", "xw", "x3"]
    assert lines[-1] == ".ends copy"


def test_rewired_port_and_exposed_net(tmp_path):
    ports = loop.subckt_ports(CELLS)
    text = regulator(tmp_path, "copy", ports, rewire={"load": {"a": "held"}}, exposed=["held", "mid"])
    lines = text.splitlines()
    assert lines[0] == ".subckt copy vin vss in out held mid"
    assert lines[2] == "x2 held vss load"
    assert lines[1] == "x1 vin vss in mid pb amp"


def test_rewiring_a_block_placed_twice_fails(tmp_path):
    with pytest.raises(MeasurementError):
        regulator(tmp_path, "copy", loop.subckt_ports(CELLS), rewire={"amp": {"out": "cut"}})


def test_missing_port_block_or_net_fails(tmp_path):
    ports = loop.subckt_ports(CELLS)
    with pytest.raises(MeasurementError):
        regulator(tmp_path, "copy", ports, rewire={"load": {"c": "cut"}})
    with pytest.raises(MeasurementError):
        regulator(tmp_path, "copy", {**ports, "other": ["a"]}, rewire={"other": {"a": "cut"}})
    with pytest.raises(MeasurementError):
        regulator(tmp_path, "copy", ports, exposed=["nowhere"])


def test_the_project_regulator_rewires_stage_2():
    cells = "".join((ROOT / "spice" / f"{name}.spice").read_text() for name in
                    ("bias", "ea_core", "ea_stage2", "trim_dac", "comparator", "fb_select", "gate_buffer",
                     "current_limit", "pass_device", "divider", "bleeder", "soft_start"))
    ports = loop.subckt_ports(cells)
    whole = loop.regulator("whole", ports)
    cut = loop.regulator("cut", ports, rewire={"ea_stage2": {"in": "stage2_in"}}, exposed=["stage2_in"])
    names = [line.split()[0] for line in whole.splitlines()[1:-1]]
    assert names == [line.split()[0] for line in cut.splitlines()[1:-1]]
    stage2 = next(line for line in cut.splitlines() if line.split()[-1] == "ea_stage2")
    assert stage2.split()[4] == "stage2_in"


def test_level_crossing_between_samples():
    x = np.linspace(0.0, 1.0, 11)
    i, fraction = loop.level_crossing(x, 3 * x - 1, 0.35)
    assert x[i] + fraction * (x[i + 1] - x[i]) == pytest.approx(0.45)
    assert loop.level_crossing(x, 3 * x - 1, 5.0) is None
    with pytest.raises(MeasurementError):
        loop.level_crossing(x, np.cos(8 * x), 0.0)


def test_cubic_crossing_follows_a_curve():
    x = np.linspace(0.0, 0.02, 11)
    current = 1e-3 * np.exp(x / 2.5e-3)
    y = np.log(current / 5e-3)
    found = loop.level_crossing(x, y, 0.0)
    (crossing, doubled), slope = loop.near_crossing(x, y, found, [2 * x])
    assert crossing == pytest.approx(2.5e-3 * np.log(5), rel=1e-9)
    assert doubled == pytest.approx(2 * crossing)
    assert slope == pytest.approx(1 / 2.5e-3)


def test_cold_start_points_are_dropped_and_jumps_refused():
    vout = 0.83 + 1e-3 * np.arange(12)
    mir = 0.35 + 1e-4 * np.arange(12)
    mir[:2] = [2e-5, 0.04]
    data = np.column_stack([vout, -6 * (vout - 0.85), mir])
    assert np.array_equal(loop.settled(data, 2), data[loop.PREROLL:])
    data[8, 2] = 0.1
    with pytest.raises(MeasurementError):
        loop.settled(data, 2)


def test_failure_forgives_a_singular_matrix_that_stepping_resolves():
    assert loop.failure(["Warning: singular matrix:  check node x", "Note: gmin stepping completed"]) is None
    assert loop.failure(["Warning: singular matrix:  check node x"]) is not None
    assert loop.failure(["ngspice 3 -> Error: no such vector"]) is not None
    assert loop.failure(["doAnalyses: TRAN:  Timestep too small"]) is not None


def test_failure_forgives_only_the_halt_of_a_stop_condition():
    halted = "doAnalyses: Too many iterations without convergence"
    assert loop.failure(["2 : condition met: stop  when v(xldo.ramp) > 0.3", halted]) is None
    assert loop.failure([halted]) is not None
    assert loop.failure(["2 : condition met: stop  when v(xldo.ramp) > 0.3", halted, halted]) is not None


def test_fit_recovers_a_pole_and_a_zero():
    frequency = np.logspace(1, 7, 120)
    s = 2j * np.pi * frequency
    measured = loop.response(s, 12.0, [80e3, 4e6], [270e3])
    (gain, pole, zero, second), error = loop.fit(
        frequency, measured, lambda s, p: loop.response(s, p[0], [p[1], p[3]], [p[2]]), [10, 50e3, 200e3, 1e7])
    assert error < 1e-6
    assert (gain, pole, zero, second) == pytest.approx((12.0, 80e3, 270e3, 4e6), rel=1e-4)
