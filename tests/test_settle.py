import math

import numpy as np
import pytest

from measure import settle

CASES = "tests/cases"
TAU = 3e-6


def rise(end_in_tau, amplitude=1.8, points=4001):
    time = np.linspace(0, end_in_tau * TAU, points)
    return time, amplitude * (1 - np.exp(-time / TAU))


def expected_rise(end_in_tau):
    # (v(T) - v(T - tau)) / v(T) for A (1 - exp(-t / tau))
    tail = math.exp(-end_in_tau)
    return 100 * tail * (math.e - 1) / (1 - tail)


@pytest.mark.parametrize("end_in_tau", [5.0, 7.0, 9.0])
def test_known_drift_of_a_rise(end_in_tau):
    time, vout = rise(end_in_tau)
    assert settle.drift(time, vout, TAU) == pytest.approx(expected_rise(end_in_tau), rel=1e-4)


def test_limit_lies_between_six_and_seven_tau():
    assert expected_rise(6.5) > settle.LIMIT_PCT > expected_rise(7.0)
    time, vout = rise(6.5)
    assert settle.drift(time, vout, TAU) > settle.LIMIT_PCT
    time, vout = rise(7.0)
    assert settle.drift(time, vout, TAU) < settle.LIMIT_PCT


def test_fall_is_measured_against_its_final_value():
    # 1 + 0.8 exp(-t / tau) at 6 tau: 0.8 e^-6 (e - 1) / (1 + 0.8 e^-6)
    time = np.linspace(0, 6 * TAU, 4001)
    vout = 1 + 0.8 * np.exp(-time / TAU)
    tail = 0.8 * math.exp(-6)
    assert settle.drift(time, vout, TAU) == pytest.approx(100 * tail * (math.e - 1) / (1 + tail), rel=1e-4)


def test_ripple_is_averaged_over_the_period():
    # a settled 0.5 V with 1 mV of ripple; a quarter period separates the phases at the two ends
    period = 100e-9
    tau = 30.25 * period
    time = np.linspace(0, 30e-6, 30 * 400 + 1)
    vout = 0.5 + 1e-3 * np.sin(2 * np.pi * time / period + 0.3)
    assert settle.drift(time, vout, tau) == pytest.approx(0.2 * (math.sin(0.3) + math.cos(0.3)), rel=1e-3)
    assert settle.drift(time, vout, tau, period) < 1e-4


def test_record_shorter_than_tau_fails():
    time, vout = rise(0.9)
    with pytest.raises(settle.MeasureError, match="shorter"):
        settle.drift(time, vout, TAU)


def test_command_line_known_answer(capsys):
    # 1.8 V (1 - exp(-t / 3 us)) sampled to 7 tau, single time column with a names line
    assert settle.main([f"{CASES}/settle_exponential.txt", "--tau", "3e-6"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["settled"] == "1"
    assert float(lines["drift_pct"]) == pytest.approx(expected_rise(7.0), rel=1e-3)


def test_command_line_unsettled(capsys):
    assert settle.main([f"{CASES}/settle_exponential.txt", "--tau", "4e-6"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["settled"] == "0"
    assert float(lines["drift_pct"]) > 0.2


@pytest.mark.parametrize("name", ["missing.txt", "wrdata_empty.txt", "wrdata_truncated.txt", "wrdata_text.txt"])
def test_bad_files_fail(name, capsys):
    assert settle.main([f"{CASES}/{name}", "--tau", "1e-9"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("settle: ")
