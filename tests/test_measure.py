import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from limora import MeasurementError  # noqa: E402
from limora.noise import contributions, integrate_density  # noqa: E402
from limora.psrr import rejection_db  # noqa: E402
from limora.settle import enable_time, final_value  # noqa: E402
from limora.stability import margins, tian_loop_gain  # noqa: E402

BOLTZMANN = 1.380649e-23


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def post(script, folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)},
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def ngspice(deck, folder):
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


# noise

def test_noise_white_density():
    freq = np.logspace(0, 6, 13)
    density = np.full(freq.size, 10e-9)
    assert integrate_density(freq, density, 10, 1e5) == pytest.approx(10e-9 * np.sqrt(1e5 - 10), rel=1e-9)


def test_noise_flicker_on_coarse_grid():
    freq = np.logspace(0.5, 6, 12)
    density = 100e-9 / np.sqrt(freq)
    assert integrate_density(freq, density, 10, 1e5) == pytest.approx(100e-9 * np.sqrt(np.log(1e4)), rel=1e-9)


def test_noise_corner_and_pole():
    white, corner, pole = (20e-9) ** 2, 1e3, 3e4
    freq = np.logspace(0, 6, 61)
    power = white * (1 + corner / freq) / (1 + (freq / pole) ** 2)

    def primitive(f):
        return white * pole * np.arctan(f / pole) + white * corner * (np.log(f) - 0.5 * np.log(1 + (f / pole) ** 2))

    exact = np.sqrt(primitive(1e5) - primitive(10))
    assert integrate_density(freq, np.sqrt(power), 10, 1e5) == pytest.approx(exact, rel=3e-3)


@pytest.mark.parametrize("start, stop", [(20, 1e6), (1, 5e4)])
def test_noise_band_not_covered(start, stop):
    freq = np.logspace(np.log10(start), np.log10(stop), 30)
    with pytest.raises(MeasurementError):
        integrate_density(freq, np.full(freq.size, 1e-8), 10, 1e5)


def test_noise_zero_density():
    freq = np.logspace(0, 6, 13)
    density = np.full(freq.size, 1e-8)
    density[5] = 0
    with pytest.raises(MeasurementError):
        integrate_density(freq, density, 10, 1e5)


def test_post_noise_white(tmp_path):
    freq = np.logspace(0, 6, 25)
    write_table(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"], [freq, np.full(freq.size, 50e-9)])
    code, figures, _ = post("post_noise.py", tmp_path)
    assert code == 0
    assert figures["vn_uvrms"] == pytest.approx(0.05 * np.sqrt(1e5 - 10), rel=1e-6)


def test_post_noise_from_ngspice_rc(tmp_path):
    ngspice(CASES / "rc_noise.sp", tmp_path)
    code, figures, _ = post("post_noise.py", tmp_path)
    kelvin, resistance = 300.15, 1e3
    corner = 1 / (2 * np.pi * resistance * 1e-9)
    band = corner * (np.arctan(1e5 / corner) - np.arctan(10 / corner))
    assert code == 0
    assert figures["vn_uvrms"] == pytest.approx(1e6 * np.sqrt(4 * BOLTZMANN * kelvin * resistance * band), rel=3e-3)


@pytest.mark.parametrize("case", ["bad_header", "bad_text", "missing"])
def test_post_noise_bad_input(case):
    code, figures, message = post("post_noise.py", CASES / case)
    assert code != 0 and not figures and message


def test_post_noise_wrong_vector(tmp_path):
    freq = np.logspace(0, 6, 25)
    write_table(tmp_path / "noise.txt", ["frequency", "inoise_spectrum"], [freq, np.full(freq.size, 50e-9)])
    code, figures, _ = post("post_noise.py", tmp_path)
    assert code != 0 and not figures


NOISE_SUMMARY = """onoise_total = 5.0000000000e-06
onoise_total_n.xldo.xcore.xm1f.nsg13_lv_pmos = 9.9e-04
onoise_total_n.xldo.xcore.xm1f.nsg13_lv_pmos_flicker = 0.0000000000e+00
onoise_total_n.xldo.xcore.xm1f.nsg13_lv_pmos_flicker = 3.0000000000e-06
onoise_total_n.xldo.xdiv.xr1.nr1 = 7.7e-04
onoise_total_n.xldo.xdiv.xr1.nr1_body thermal noise = 2.0000000000e-06
onoise_total_n.xldo.xdiv.xr1.nr1_body 1/f noise = 2.0000000000e-06
onoise_total_rload = 1.0000000000e-06
onoise_total_rload_thermal = 1.0000000000e-06
"""
NOISE_GROUPS = {"pair": r"\.xcore\.xm1[rf]\.", "divider": r"\.xdiv\."}


def test_noise_contributions_grouped():
    text = NOISE_SUMMARY.replace("5.0000000000e-06", f"{np.sqrt(9 + 8 + 1) * 1e-6:.10e}")
    groups, total = contributions(text, NOISE_GROUPS)
    assert total == pytest.approx(np.sqrt(18) * 1e-6)
    assert groups["pair"] == pytest.approx(3e-6)
    assert groups["divider"] == pytest.approx(np.sqrt(8) * 1e-6)
    assert groups["other"] == pytest.approx(1e-6)


@pytest.mark.parametrize("text", [
    NOISE_SUMMARY,
    NOISE_SUMMARY.replace("onoise_total = ", "inoise_total = "),
    NOISE_SUMMARY.replace("= 2.0000000000e-06", "= two"),
    NOISE_SUMMARY.replace(" = 9.9e-04", " 9.9e-04"),
    "onoise_total = 1e-6\n",
])
def test_noise_contributions_bad_summary(text):
    with pytest.raises(MeasurementError):
        contributions(text, NOISE_GROUPS)


# psrr

def first_order_transfer(freq):
    return 0.01 * (1 + 1j * freq / 2e5)


def test_psrr_off_grid():
    freq = np.logspace(np.log10(13), np.log10(3e6), 40)
    transfer = first_order_transfer(freq)
    assert rejection_db(freq, transfer, 1e5) == pytest.approx(40 - 10 * np.log10(1.25), abs=0.05)
    assert rejection_db(freq, transfer, 1e6) == pytest.approx(40 - 10 * np.log10(26), abs=0.05)


def test_psrr_gain_reads_negative():
    freq = np.logspace(3, 7, 9)
    assert rejection_db(freq, np.full(freq.size, 10.0), 1e5) == pytest.approx(-20)


def test_psrr_outside_sweep():
    freq = np.logspace(3, 5.5, 20)
    with pytest.raises(MeasurementError):
        rejection_db(freq, first_order_transfer(freq), 1e6)


def test_post_psrr_uses_real_and_imaginary(tmp_path):
    freq = np.logspace(4, 7, 31)
    transfer = 0.001 * np.exp(1j * np.pi / 2 * np.ones(freq.size))
    transfer[freq >= 5e5] *= 10
    write_table(tmp_path / "psrr.txt", ["frequency", "v(vout)", "v(vout)"], [freq, transfer.real, transfer.imag])
    code, figures, _ = post("post_psrr.py", tmp_path)
    assert code == 0
    assert figures["psrr_100k_db"] == pytest.approx(60)
    assert figures["psrr_1m_db"] == pytest.approx(40)


def test_post_psrr_from_ngspice_rc(tmp_path):
    ngspice(CASES / "rc_psrr.sp", tmp_path)
    code, figures, _ = post("post_psrr.py", tmp_path)
    corner = 1 / (2 * np.pi * 1e4 * 1.59155e-9)
    assert code == 0
    assert figures["psrr_100k_db"] == pytest.approx(10 * np.log10(1 + (1e5 / corner) ** 2), abs=0.05)
    assert figures["psrr_1m_db"] == pytest.approx(10 * np.log10(1 + (1e6 / corner) ** 2), abs=0.05)


def test_post_psrr_two_real_vectors(tmp_path):
    freq = np.logspace(4, 7, 31)
    write_table(tmp_path / "psrr.txt", ["frequency", "v(vout)", "v(vin)"], [freq, np.full(freq.size, 0.01), np.ones(freq.size)])
    code, figures, _ = post("post_psrr.py", tmp_path)
    assert code != 0 and not figures


@pytest.mark.parametrize("case", ["bad_empty", "missing"])
def test_post_psrr_bad_input(case):
    code, figures, message = post("post_psrr.py", CASES / case)
    assert code != 0 and not figures and message


# settling

def enable_step(time, at, high=1.2, edge=10e-9):
    return np.clip((time - at) / edge, 0, 1) * high


def test_settle_exponential_rise():
    time = np.linspace(0, 40e-6, 40001)
    enable = enable_step(time, 2e-6)
    tau = 2e-6
    vout = np.where(time > 10e-6, 0.85 * (1 - np.exp(-(time - 10e-6) / tau)), 0)
    assert enable_time(time, vout, enable) == pytest.approx(10e-6 + tau * np.log(100) - 2.005e-6, abs=2e-9)


def test_settle_decay_from_above():
    time = np.linspace(0, 40e-6, 40001)
    enable = enable_step(time, 1e-6)
    tau = 1e-6
    vout = np.where(time > 5e-6, 0.85 + 0.1 * np.exp(-(time - 5e-6) / tau), 0)
    assert enable_time(time, vout, enable) == pytest.approx(5e-6 + tau * np.log(0.1 / 0.0085) - 1.005e-6, abs=2e-9)


def test_settle_last_entry_counts():
    time = np.array([0, 1, 2, 5, 8, 9, 10, 20]) * 1e-6
    enable = np.array([0, 0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2])
    vout = np.array([0, 0, 0.3, 0.845, 0.845, 0.87, 0.85, 0.85])
    assert enable_time(time, vout, enable) == pytest.approx(9.575e-6 - 1.5e-6)


def test_settle_rising_edge_not_falling():
    time = np.linspace(0, 40e-6, 4001)
    enable = 1.2 - enable_step(time, 1e-6) + enable_step(time, 3e-6)
    vout = np.where(time > 6e-6, 0.85, 0.0)
    assert enable_time(time, vout, enable) == pytest.approx(6e-6 - 3.005e-6, abs=1e-8)


def test_settle_never_settles():
    time = np.linspace(0, 40e-6, 4001)
    vout = 0.85 * (1 - np.exp(-time / 20e-6))
    with pytest.raises(MeasurementError):
        enable_time(time, vout, enable_step(time, 1e-6))


def test_settle_record_too_short():
    time = np.linspace(0, 12e-6, 1201)
    vout = np.where(time > 9e-6, 0.85, 0.0)
    with pytest.raises(MeasurementError):
        enable_time(time, vout, enable_step(time, 1e-6))


def test_settle_no_rising_enable():
    time = np.linspace(0, 40e-6, 4001)
    vout = np.where(time > 9e-6, 0.85, 0.0)
    with pytest.raises(MeasurementError):
        enable_time(time, vout, 1.2 - enable_step(time, 1e-6))


def test_settle_already_settled():
    time = np.linspace(0, 40e-6, 4001)
    with pytest.raises(MeasurementError):
        enable_time(time, np.full(time.size, 0.85), enable_step(time, 1e-6))


def test_final_value_window():
    time = np.linspace(0, 20e-6, 2001)
    vout = 0.8 + 0.01 * time / 1e-6
    assert final_value(time, vout, 5e-6) == pytest.approx(0.8 + 0.01 * 17.5)
    with pytest.raises(MeasurementError):
        final_value(time, vout, 30e-6)


def test_post_settle(tmp_path):
    time = np.linspace(0, 40e-6, 4001)
    vout = np.where(time > 10e-6, 0.85 * (1 - np.exp(-(time - 10e-6) / 2e-6)), 0)
    write_table(tmp_path / "settle.txt", ["time", "v(vout)", "v(en)"], [time, vout, enable_step(time, 2e-6)])
    code, figures, _ = post("post_settle.py", tmp_path)
    assert code == 0
    assert figures["enable_us"] == pytest.approx(8 + 2 * np.log(100) - 0.005, abs=0.01)


@pytest.mark.parametrize("case", ["bad_short", "missing"])
def test_post_settle_bad_input(case):
    code, figures, message = post("post_settle.py", CASES / case)
    assert code != 0 and not figures and message


# stability

def two_pole(freq, dc_gain, first, second):
    return dc_gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def test_margin_two_pole():
    dc_gain, first, second = 1e4, 1e3, 1e6
    freq = np.logspace(0, 9, 901)
    found = margins(freq, two_pole(freq, dc_gain, first, second))
    b = 1 / first ** 2 + 1 / second ** 2
    square = (-b + np.sqrt(b * b + 4 * (dc_gain ** 2 - 1) / (first * second) ** 2)) / (2 / (first * second) ** 2)
    crossing = np.sqrt(square)
    margin = 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))
    assert len(found) == 1
    assert found[0][0] == pytest.approx(crossing, rel=2e-3)
    assert found[0][1] == pytest.approx(margin, abs=0.05)
    assert not found[0][2]


def three_crossings(freq, phases):
    log_f = np.log10(freq)
    gain_db = np.interp(log_f, [0, 4, 6, 9], [40, -20, 20, -40])
    phase = np.interp(log_f, [0, 1, 2, 3.5, 4.5, 5.5, 6.5, 7.5, 9], [0, -90, *np.repeat(phases, 2), -170])
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases, worst", [
    ((-120, -100, -140), 40),
    ((-140, -100, -120), 40),
    ((-120, -170, -140), 10),
])
def test_margin_worst_of_three_crossings(phases, worst):
    freq = np.logspace(0, 9, 901)
    found = margins(freq, three_crossings(freq, phases))
    assert [crossing for crossing, _, _ in found] == pytest.approx([10 ** (8 / 3), 1e5, 1e7], rel=1e-6)
    assert [margin for _, margin, _ in found] == pytest.approx([180 + phase for phase in phases], abs=1e-6)
    assert [rising for _, _, rising in found] == [False, True, False]
    assert min(margin for _, margin, _ in found) == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("gain", [
    lambda f: two_pole(f, 0.5, 1e3, 1e6),
    lambda f: two_pole(f, 1e6, 1e8, 1e10),
    lambda f: -two_pole(f, 1e4, 1e3, 1e6),
])
def test_margin_undecided(gain):
    freq = np.logspace(0, 9, 901)
    with pytest.raises(MeasurementError):
        margins(freq, gain(freq))


def test_margin_sweep_short_or_coarse():
    freq = np.logspace(0, 8, 801)
    with pytest.raises(MeasurementError):
        margins(freq, two_pole(freq, 1e4, 1e3, 1e6))
    freq = np.logspace(0, 9, 4)
    with pytest.raises(MeasurementError):
        margins(freq, two_pole(freq, 1e4, 1e3, 1e6))


def test_tian_loaded_break_point():
    freq = np.logspace(0, 9, 10)
    forward = 1e-3 * two_pole(freq, 1, 1e5, 1e12)
    receiver, driver = 2e4, 5e3 / (1 + 2j * np.pi * freq * 5e3 * 1e-12)
    total = forward + 1 / receiver + 1 / driver
    v_volt = (1 / driver) / total
    i_volt = -v_volt / receiver
    v_curr = 1 / total
    i_curr = (forward + 1 / driver) / total
    expected = forward * receiver * driver / (receiver + driver)
    assert tian_loop_gain(v_volt, i_volt, v_curr, i_curr) == pytest.approx(expected, rel=1e-9)
    assert tian_loop_gain(v_curr, i_curr, v_volt, i_volt) != pytest.approx(expected, rel=1e-2)


def test_post_stability_from_ngspice_example(tmp_path):
    ngspice(CASES / "tian_example.sp", tmp_path)
    code, figures, _ = post("post_stability.py", tmp_path)
    freq = np.logspace(6, 9, 300001)
    loop = two_pole(freq, 1e-3 * 1e5 * 1e-3 * 1e4, 1 / (2 * np.pi * 1e5 * 15.9155e-12), 1 / (2 * np.pi * 1e4 * 79.577e-15))
    k = np.argmin(np.abs(np.abs(loop) - 1))
    assert code == 0
    assert figures["crossings"] == 1
    assert figures["ugf_hz"] == pytest.approx(freq[k], rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(180 + np.degrees(np.angle(loop[k])), abs=0.1)


def test_post_stability_probe_runs_swapped(tmp_path):
    ngspice(CASES / "tian_example.sp", tmp_path)
    (tmp_path / "stability_v.txt").rename(tmp_path / "swap.txt")
    (tmp_path / "stability_i.txt").rename(tmp_path / "stability_v.txt")
    (tmp_path / "swap.txt").rename(tmp_path / "stability_i.txt")
    code, figures, _ = post("post_stability.py", tmp_path)
    assert code != 0 and not figures


def write_probe_runs(folder, freq, loop):
    receiver, driver = 2e4, 5e3
    forward = loop * (receiver + driver) / (receiver * driver)
    total = forward + 1 / receiver + 1 / driver
    v_volt = (1 / driver) / total
    i_volt = -v_volt / receiver
    v_curr = 1 / total
    i_curr = (forward + 1 / driver) / total
    names = ["frequency", "v(x)", "v(x)", "i(vprobe)", "i(vprobe)"]
    for name, (v, i) in (("stability_v.txt", (v_volt, i_volt)), ("stability_i.txt", (v_curr, i_curr))):
        write_table(folder / name, names, [freq, v.real, v.imag, i.real, i.imag])


@pytest.mark.parametrize("phases, worst", [
    ((-150, -100, -120), 30),
    ((-120, -100, -150), 30),
    ((-110, -155, -125), 25),
])
def test_post_stability_worst_of_three(tmp_path, phases, worst):
    freq = np.logspace(0, 9, 901)
    write_probe_runs(tmp_path, freq, three_crossings(freq, phases))
    code, figures, message = post("post_stability.py", tmp_path)
    assert code == 0, message
    assert figures["crossings"] == 3
    assert figures["pm_deg"] == pytest.approx(worst, abs=1e-3)
    assert figures["ugf_hz"] == pytest.approx(10 ** (8 / 3), rel=1e-4)


def test_post_stability_bad_input(tmp_path):
    good, bad = tmp_path / "good", tmp_path / "bad"
    good.mkdir()
    bad.mkdir()
    ngspice(CASES / "tian_example.sp", good)
    shutil.copy(good / "stability_i.txt", bad)
    shutil.copy(CASES / "bad_truncated" / "stability_v.txt", bad)
    code, figures, message = post("post_stability.py", bad)
    assert code != 0 and not figures and message
    code, figures, message = post("post_stability.py", CASES / "missing")
    assert code != 0 and not figures and message
