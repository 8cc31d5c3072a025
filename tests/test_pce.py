import numpy as np
import pytest

from measure import pce

CASES = "tests/cases"
FREQ = 915e6
LOAD = 100e3


def record(periods_off, periods_on, level, ripple, points=64, seed=3):
    """Zero output for periods_off RF periods, then level plus a sine ripple, on a jittered time grid."""
    count = (periods_off + periods_on) * points
    grid = np.arange(count + 1) / (points * FREQ)
    jitter = np.random.default_rng(seed).uniform(-0.3, 0.3, count + 1) / (points * FREQ)
    jitter[[0, -1]] = 0
    time = grid + jitter
    vout = np.where(time < periods_off / FREQ, 0.0, level + ripple * np.sin(2 * np.pi * FREQ * time))
    return time, vout


def test_known_answer_over_the_last_periods():
    # mean of v^2 is 2^2 + 0.2^2 / 2 = 4.02 V^2, so 40.2 uW of 100 uW
    time, vout = record(20, 20, 2.0, 0.2)
    efficiency, mean, power = pce.pce(time, vout, FREQ, LOAD, -10, 20)
    assert power == pytest.approx(40.2e-6, rel=2e-3)
    assert efficiency == pytest.approx(40.2, rel=2e-3)
    assert mean == pytest.approx(2.0, rel=1e-3)


def test_window_ends_at_the_record_end():
    # a window taken from the start would see the 20 periods at zero
    time, vout = record(20, 20, 2.0, 0.0)
    assert pce.pce(time, vout, FREQ, LOAD, -10, 20)[0] == pytest.approx(40.0, rel=1e-3)
    assert pce.pce(time, vout, FREQ, LOAD, -10, 40)[0] == pytest.approx(20.0, rel=2e-2)


def test_available_power_sign_and_scale():
    assert pce.available_power(-10) == pytest.approx(100e-6)
    assert pce.available_power(-3) == pytest.approx(501.2e-6, rel=1e-3)
    time, vout = record(0, 20, 1.0, 0.0)
    low = pce.pce(time, vout, FREQ, LOAD, -13, 10)[0]
    high = pce.pce(time, vout, FREQ, LOAD, -10, 10)[0]
    assert low == pytest.approx(19.95, rel=1e-3)
    assert high == pytest.approx(10.0, rel=1e-3)


def test_load_current_gives_the_same_power():
    time, vout = record(0, 20, 2.0, 0.2)
    assert pce.pce(time, vout, FREQ, LOAD, -10, 10, current=vout / LOAD)[2] == pytest.approx(40.2e-6, rel=2e-3)
    with pytest.raises(pce.MeasureError, match="sign"):
        pce.pce(time, vout, FREQ, LOAD, -10, 10, current=-vout / LOAD)


@pytest.mark.parametrize("periods", [0, 2.5, 41])
def test_window_must_be_whole_and_inside(periods):
    time, vout = record(0, 40, 1.0, 0.0)
    with pytest.raises(pce.MeasureError):
        pce.pce(time, vout, FREQ, LOAD, -10, periods)


def test_unresolved_rf_cycle_fails():
    time, vout = record(0, 40, 1.0, 0.0, points=2)
    with pytest.raises(pce.MeasureError, match="resolve"):
        pce.pce(time, vout, FREQ, LOAD, -10, 20)


def test_command_line_on_a_pairs_file(capsys):
    # 1.5 V plus 0.1 V of ripple with its load current: 22.55 uW of 50.12 uW at -13 dBm
    code = pce.main([f"{CASES}/pce_steady.txt", "--pin-dbm", "-13", "--periods", "8", "--current"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert float(lines["pce_pct"]) == pytest.approx(44.99, abs=0.01)
    assert float(lines["vout_v"]) == pytest.approx(1.5, abs=1e-4)
    assert float(lines["pout_uw"]) == pytest.approx(22.55, abs=0.01)


def test_run_folder_is_searched(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    assert pce.main(["pce_steady.txt", "--pin-dbm", "-13", "--periods", "8", "--current"]) == 0
    assert "pce_pct = 44.99" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["missing.txt", "wrdata_empty.txt", "wrdata_truncated.txt", "wrdata_text.txt"])
def test_bad_files_fail(name, capsys):
    code = pce.main([f"{CASES}/{name}", "--pin-dbm", "-13", "--periods", "1"])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert captured.err.startswith("pce: ")


def test_signal_count_must_match(capsys):
    assert pce.main([f"{CASES}/pce_steady.txt", "--pin-dbm", "-13", "--periods", "8"]) == 1
    assert "1 signal" in capsys.readouterr().err


def test_short_record_fails(capsys):
    assert pce.main([f"{CASES}/pce_steady.txt", "--pin-dbm", "-13", "--periods", "11", "--current"]) == 1
    assert "shorter than 11 RF periods" in capsys.readouterr().err
