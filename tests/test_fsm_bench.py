import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "fsm_bench"

spec = importlib.util.spec_from_file_location("fsm_bench", ROOT / "benches" / "fsm_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = bench.VDD
STEP_TIME = 5e-9


def square(time, start, period, high):
    phase = np.mod(time - start, period)
    return np.where((time >= start) & (phase < high), VDD, 0.0)


def window(time, begin, end):
    return np.where((time >= begin) & (time < end), VDD, 0.0)


def ideal_wave(case, code, cal_edge=bench.CAL_FALL_EDGE, ready_edge=bench.READY_EDGE,
               strobes=None, vout_shift=0.0):
    stop = bench.ENABLE_AT + bench.READY_EDGE * bench.PERIOD + 22e-6
    time = np.arange(0.0, stop + STEP_TIME, STEP_TIME)
    edge = [bench.edge_time(k) for k in range(0, bench.READY_EDGE + 60)]
    lag = 3e-9

    wave = {"time": time}
    wave["clk"] = square(time, bench.CLOCK_DELAY, bench.PERIOD, bench.PERIOD / 2)
    wave["en"] = np.where(time >= bench.ENABLE_AT, VDD, 0.0)
    wave["bias_ok"] = np.where(time >= bench.BIAS_AT, VDD, 0.0)
    wave["cmp"] = np.zeros_like(time)
    wave["cmp_fsm"] = np.zeros_like(time)
    wave["cal"] = np.where(time < edge[cal_edge] + lag, VDD, 0.0)
    wave["start"] = window(time, edge[cal_edge] + lag, edge[ready_edge] + lag)
    wave["ready"] = np.where(time >= edge[ready_edge] + lag, VDD, 0.0)
    wave["cmp_clk"] = np.zeros_like(time)
    for k in strobes or bench.STROBE_EDGES:
        wave["cmp_clk"] += window(time, edge[k] + lag, edge[k + 1] + lag)

    # reset code until the first decision, the final code from then on
    first_decision = edge[bench.STROBE_EDGES[0] + 1] + lag
    for bit in range(5):
        before = VDD if (bench.RESET_CODE >> bit) & 1 else 0.0
        after = VDD if (code >> bit) & 1 else 0.0
        wave[f"t{bit}"] = np.where(time < first_decision, before, after)

    target = (bench.REFERENCE + case.vos + bench.STEP * (code - 15)) / bench.BETA + vout_shift
    release = edge[cal_edge]
    wave["vout"] = np.clip((time - release) / 20e-6, 0.0, 1.0) * target
    return wave, stop


def test_crossings_known_edges():
    time = np.linspace(0.0, 10.0, 11)
    value = np.array([0, 0, 1.2, 1.2, 1.2, 0, 0, 0.6, 1.2, 1.2, 0])
    assert bench.crossings(time, value, True) == pytest.approx([1.5, 7.0])
    assert bench.crossings(time, value, False) == pytest.approx([4.5, 9.5])


def test_ideal_code_both_signs_and_ends():
    assert bench.ideal_codes(bench.Case("up", vos=2.0e-3))[1] == [12]
    assert bench.ideal_codes(bench.Case("down", vos=-2.0e-3))[1] == [18]
    assert bench.ideal_codes(bench.Case("low end", vos=25e-3))[1] == [0]
    assert bench.ideal_codes(bench.Case("high end", vos=-25e-3))[1] == [31]
    assert bench.ideal_codes(bench.Case("comparator", vos_cmp=33 * 1.28e-3))[1] == [13]


def test_threshold_on_a_code_accepts_both_neighbours():
    threshold, codes = bench.ideal_codes(bench.Case("tie", vos=2.24e-3))
    assert threshold == pytest.approx(12.0)
    assert codes == [11, 12]
    assert bench.ideal_codes(bench.Case("near", vos=2.24e-3 - 0.1 * bench.STEP))[1] == [12]


def test_every_listed_offset_but_the_tie_has_one_code():
    for case in bench.cases():
        codes = bench.ideal_codes(case)[1]
        assert len(codes) == (2 if "threshold on a code" in case.name else 1), (case.name, codes)


def test_correct_calibration_passes():
    case = bench.Case("offset +2.0 mV", vos=2.0e-3)
    wave, stop = ideal_wave(case, 12)
    facts = bench.judge(case, wave, stop)
    assert case.problems == []
    assert facts["code"] == 12
    assert facts["strobes"] == bench.STROBE_EDGES
    assert facts["ready_edge"] == bench.READY_EDGE


@pytest.mark.parametrize("change, words", [
    ({"code": 14}, "code 14 against ideal 12"),
    ({"code": 13}, "code 13 against ideal 12"),
    ({"code": 11}, "code 11 against ideal 12"),
    ({"code": 9}, "code 9 against ideal 12"),
    ({"cal_edge": 24}, "cal falls at edges [24]"),
    ({"ready_edge": 186}, "ready rises at edges [186]"),
    ({"strobes": [12, 15, 18, 21]}, "strobes at edges [12, 15, 18, 21]"),
    ({"vout_shift": 2e-3}, "vout"),
])
def test_faulty_calibration_is_caught(change, words):
    case = bench.Case("offset +2.0 mV", vos=2.0e-3)
    arguments = {"code": 12, **change}
    wave, stop = ideal_wave(case, **arguments)
    bench.judge(case, wave, stop)
    assert any(words in problem for problem in case.problems), case.problems


@pytest.mark.parametrize("code", [11, 12])
def test_either_code_at_a_tie_passes(code):
    case = bench.Case("offset +2.24 mV, threshold on a code", vos=2.24e-3)
    wave, stop = ideal_wave(case, code)
    bench.judge(case, wave, stop)
    assert case.problems == []


def test_lowest_bit_stuck_low_is_caught():
    case = bench.Case("offset -1.2 mV", vos=-1.2e-3)
    assert bench.ideal_codes(case)[1] == [17]
    wave, stop = ideal_wave(case, 16)
    bench.judge(case, wave, stop)
    assert any("code 16 against ideal 17" in problem for problem in case.problems), case.problems


def test_stuck_bit_patch_builds(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    patch = ROOT / "tests" / "faults" / "fsm_trim_lsb_stuck.patch"
    applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert (copy / "cal_fsm.sv").read_text() != (ROOT / "rtl" / "cal_fsm.sv").read_text()
    build = subprocess.run(["iverilog", "-g2012", "-s", "cal_fsm_cosim", "-o", str(tmp_path / "image.vvp"),
                            str(copy / "cal_fsm.sv"), str(copy / "cal_fsm_cosim.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr


def test_saturated_code_must_be_exact():
    case = bench.Case("offset +25 mV", vos=25e-3)
    wave, stop = ideal_wave(case, 1)
    bench.judge(case, wave, stop)
    assert any("not saturated at 0" in problem for problem in case.problems), case.problems


def test_unknown_output_is_caught():
    case = bench.Case("offset +2.0 mV", vos=2.0e-3)
    wave, stop = ideal_wave(case, 12)
    wave["t3"] = np.where(wave["time"] > 60e-6, VDD / 2, wave["t3"])
    bench.judge(case, wave, stop)
    assert any("unknown output samples" in problem for problem in case.problems), case.problems


def test_short_run_is_caught():
    case = bench.Case("offset +2.0 mV", vos=2.0e-3)
    wave, stop = ideal_wave(case, 12)
    bench.judge(case, wave, stop * 1.2)
    assert any("run ended" in problem for problem in case.problems), case.problems


@pytest.mark.parametrize("name", ["missing_column.data", "text_in_table.data", "empty.data", "absent.data"])
def test_bad_wave_file_fails(name):
    with pytest.raises((ValueError, OSError)):
        bench.read_wave(CASES / name)


def no_clock_wave(cal_low_after=None):
    stop = 60e-6
    time = np.arange(0.0, stop + STEP_TIME, STEP_TIME)
    wave = {"time": time, "clk": np.zeros_like(time), "vout": np.zeros_like(time)}
    wave["en"] = np.where(time >= bench.ENABLE_AT, VDD, 0.0)
    wave["bias_ok"] = np.where(time >= bench.BIAS_AT, VDD, 0.0)
    for name in ["cmp", "cmp_fsm", "start", "cmp_clk", "t0", "t1", "t2", "t3", "ready"]:
        wave[name] = np.zeros_like(time)
    wave["t4"] = np.full_like(time, VDD)
    wave["cal"] = np.full_like(time, VDD)
    if cal_low_after is not None:
        wave["cal"] = np.where(time > cal_low_after, 0.0, VDD)
    return wave, stop


def test_no_clock_held_in_reset_passes():
    case = bench.Case("no clock", clock=False, outcome="off")
    wave, stop = no_clock_wave()
    bench.judge(case, wave, stop)
    assert case.problems == []


def test_no_clock_leaving_reset_is_caught():
    case = bench.Case("no clock", clock=False, outcome="off")
    wave, stop = no_clock_wave(cal_low_after=40e-6)
    wave["vout"] = np.where(wave["time"] > 45e-6, 0.3, 0.0)
    bench.judge(case, wave, stop)
    assert any("outputs left reset" in problem for problem in case.problems), case.problems
    assert any("vout reached" in problem for problem in case.problems), case.problems
