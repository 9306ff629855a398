import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_cal", ROOT / "benches" / "model_cal.py")
model_cal = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_cal)


# comparator trip on a rising ramp

def test_trip_between_last_low_and_first_high():
    samples = [-9e-3, -6e-3, -3e-3, 1e-3, 4e-3]
    decisions = [False, False, False, True, True]
    assert model_cal.trip_point(samples, decisions) == pytest.approx(-1e-3)


def test_trip_follows_the_decisions_not_the_sign():
    samples = [-9e-3, -6e-3, -3e-3, 1e-3, 4e-3]
    assert model_cal.trip_point(samples, [False, True, True, True, True]) == pytest.approx(-7.5e-3)
    assert model_cal.trip_point(samples, [False, False, False, False, True]) == pytest.approx(2.5e-3)


def test_no_change_on_the_ramp_gives_none():
    samples = [-2e-3, -1e-3, 0.0, 1e-3]
    assert model_cal.trip_point(samples, [False] * 4) is None
    assert model_cal.trip_point(samples, [True] * 4) is None


def test_garbled_decisions_fail():
    with pytest.raises(ValueError):
        model_cal.trip_point([-2e-3, -1e-3, 0.0, 1e-3], [False, True, False, True])
    with pytest.raises(ValueError):
        model_cal.trip_point([-2e-3, -1e-3, 0.0], [False, True])
    with pytest.raises(ValueError):
        model_cal.trip_point([-2e-3, 1e-3, 0.0, 2e-3], [False, True, True, True])
    with pytest.raises(ValueError):
        model_cal.trip_point([], [])


# model parameters from the measured nulls

def imbalance(parameters, code):
    units = sum(parameters[f"unit{k}"] * ((code >> k) & 1) for k in range(5))
    return parameters["vos"] + parameters["step"] * (units - parameters["centre"])


def calibrated(nulls, nearest=16):
    weights = [nulls[1 << k] - nulls[0] for k in range(5)]
    return {
        "nulls": nulls,
        "weights": weights,
        "nearest": nearest,
        "predicted": [nulls[0] + sum(w for k, w in enumerate(weights) if (code >> k) & 1) for code in range(32)],
        "gain_calibrating": 40.0,
        "comparator_offset": 5e-3,
    }


CARD = {"a1": 10.0, "beta": 10 / 17, "vnom": 1.2}


def test_parameters_repeat_the_measured_nulls():
    weights = [0.7e-3, 1.2e-3, 2.6e-3, 5.1e-3, 9.8e-3]
    nulls = {0: -6.0e-3}
    for k, weight in enumerate(weights):
        nulls[1 << k] = nulls[0] + weight
    nulls[16] = nulls[0] + weights[4]
    parameters = model_cal.model_parameters(calibrated(nulls), CARD, {"vout": 0.85, "code": 16})
    for code in (0, 1, 7, 16, 21, 31):
        expected = nulls[0] + sum(w for k, w in enumerate(weights) if (code >> k) & 1)
        assert imbalance(parameters, code) == pytest.approx(expected, abs=1e-12)
    assert parameters["step"] == pytest.approx(sum(weights) / 31)
    assert parameters["unit4"] > parameters["unit3"] > parameters["unit0"]
    assert parameters["vos_cmp"] == pytest.approx(5e-3)
    assert parameters["half"] == 0.0
    assert parameters["a1"] == CARD["a1"]


def test_shift_puts_the_model_on_the_block_output():
    weights = [0.6e-3, 1.3e-3, 2.5e-3, 5.0e-3, 10.1e-3]
    nulls = {0: -8.0e-3}
    for k, weight in enumerate(weights):
        nulls[1 << k] = nulls[0] + weight
    nulls[16] = nulls[0] + weights[4]
    state = calibrated(nulls, nearest=16)
    parameters = model_cal.model_parameters(state, CARD, {"vout": 0.8512, "code": 13})

    # regulating at the code read, the model's input balances at the blocks' output
    balance = 0.5 + imbalance(parameters, 13) + parameters["half"] * parameters["step"] + parameters["vop"]
    assert balance == pytest.approx(CARD["beta"] * 0.8512, abs=1e-12)


def test_a_reversed_bit_gives_a_negative_unit():
    weights = [0.6e-3, 1.2e-3, 2.4e-3, 4.8e-3, -9.6e-3]
    nulls = {0: 3e-3}
    for k, weight in enumerate(weights):
        nulls[1 << k] = nulls[0] + weight
    parameters = model_cal.model_parameters(calibrated(nulls), CARD, {"vout": 0.85, "code": 16})
    assert parameters["unit4"] < 0
    assert imbalance(parameters, 16) == pytest.approx(3e-3 - 9.6e-3)


def test_bits_of_a_code():
    assert model_cal.bits(0) == [0, 0, 0, 0, 0]
    assert model_cal.bits(19) == [1, 1, 0, 0, 1]
    assert np.sum(np.array(model_cal.bits(31)) * 2 ** np.arange(5)) == 31


# balance of the load nodes from an injection sweep

def test_balance_at_the_crossing():
    injection = np.linspace(-10e-6, 10e-6, 21)
    differential = 250.0 * injection
    imbalance = -43.0 * (differential - 0.7e-3)
    crossing, gain, used = model_cal.balance_crossing(injection, imbalance, differential)
    assert crossing == pytest.approx(0.7e-3, rel=1e-9)
    assert gain == pytest.approx(43.0, rel=1e-9)
    assert used == pytest.approx(0.7e-3 / 250.0, rel=1e-9)


def test_balance_through_flat_rails():
    injection = np.linspace(-100e-6, 100e-6, 101)
    differential = 250.0 * injection
    imbalance = np.clip(-40.0 * (differential + 3e-3), -0.3, 0.5)
    crossing, gain, _ = model_cal.balance_crossing(injection, imbalance, differential)
    assert crossing == pytest.approx(-3e-3, rel=1e-9)
    assert gain == pytest.approx(40.0, rel=1e-9)


def test_no_crossing_gives_none():
    injection = np.linspace(-10e-6, 10e-6, 11)
    assert model_cal.balance_crossing(injection, np.full(11, 0.2), 250.0 * injection) is None
    assert model_cal.balance_crossing(injection, np.full(11, -0.2), 250.0 * injection) is None


def test_garbled_sweeps_fail():
    injection = np.linspace(-10e-6, 10e-6, 5)
    differential = 250.0 * injection
    with pytest.raises(ValueError):
        model_cal.balance_crossing(injection, [0.1, -0.1, 0.1, -0.1, -0.2], differential)
    with pytest.raises(ValueError):
        model_cal.balance_crossing(injection, [-0.2, -0.1, 0.1, 0.2, 0.3], differential)
    with pytest.raises(ValueError):
        model_cal.balance_crossing(injection[::-1], [0.2, 0.1, -0.1, -0.2, -0.3], differential)
    with pytest.raises(ValueError):
        model_cal.balance_crossing(injection, [0.2, 0.1, -0.1], differential)
