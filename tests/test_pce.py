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
    code = pce.main([f"{CASES}/pce_steady.txt", "--pin-dbm", "-13", "--periods", "8", "--current", "--settle-tau", "1e-9"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert float(lines["pce_pct"]) == pytest.approx(44.99, abs=0.01)
    assert float(lines["vout_v"]) == pytest.approx(1.5, abs=1e-4)
    assert float(lines["pout_uw"]) == pytest.approx(22.55, abs=0.01)


def test_run_folder_is_searched(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    assert pce.main(["pce_steady.txt", "--pin-dbm", "-13", "--periods", "8", "--current", "--settle-tau", "1e-9"]) == 0
    assert "pce_pct = 44.99" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["missing.txt", "wrdata_empty.txt", "wrdata_truncated.txt", "wrdata_text.txt"])
def test_bad_files_fail(name, capsys):
    code = pce.main([f"{CASES}/{name}", "--pin-dbm", "-13", "--periods", "1", "--settle-tau", "1e-9"])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert captured.err.startswith("pce: ")


def test_signal_count_must_match(capsys):
    assert pce.main([f"{CASES}/pce_steady.txt", "--pin-dbm", "-13", "--periods", "8", "--settle-tau", "1e-9"]) == 1
    assert "1 signal" in capsys.readouterr().err


def test_short_record_fails(capsys):
    assert pce.main([f"{CASES}/pce_steady.txt", "--pin-dbm", "-13", "--periods", "11", "--current", "--settle-tau", "1e-9"]) == 1
    assert "shorter than 11 RF periods" in capsys.readouterr().err


def approach(end_in_tau, tau=20e-9, final=2.0, start=1.0, points=16):
    """Exponential approach from start to final with RF ripple, ending at end_in_tau time constants."""
    time = np.arange(int(end_in_tau * tau * FREQ * points) + 1) / (points * FREQ)
    vout = final + (start - final) * np.exp(-time / tau) + 0.01 * np.sin(2 * np.pi * FREQ * time)
    return time, vout


def write_record(path, time, vout):
    np.savetxt(path, np.column_stack([time, vout]))
    return str(path)


def test_unsettled_rise_is_refused(tmp_path, capsys):
    # at 4 tau the output still moves e^-4 (e - 1) / 2, about 1.6%, over the last tau
    time, vout = approach(4)
    with pytest.raises(pce.MeasureError, match="not settled"):
        pce.check_settled(time, vout, 20e-9, 10 / FREQ)
    name = write_record(tmp_path / "rise.txt", time, vout)
    assert pce.main([name, "--pin-dbm", "-10", "--periods", "10", "--settle-tau", "20e-9"]) == 1
    assert "not settled" in capsys.readouterr().err


def test_unsettled_fall_is_refused():
    time, vout = approach(4, start=3.0)
    with pytest.raises(pce.MeasureError, match="not settled"):
        pce.check_settled(time, vout, 20e-9, 10 / FREQ)


def test_settled_record_passes_with_its_known_answer(tmp_path, capsys):
    # at 12 tau the drift is about 1e-5; mean of v^2 is 4 + 0.01^2 / 2 V^2, so 40.0 uW of 100 uW
    time, vout = approach(12)
    assert pce.check_settled(time, vout, 20e-9, 10 / FREQ) < 1e-3
    name = write_record(tmp_path / "settled.txt", time, vout)
    assert pce.main([name, "--pin-dbm", "-10", "--periods", "10", "--settle-tau", "20e-9"]) == 0
    assert "pce_pct = 40.00" in capsys.readouterr().out


def test_time_constant_longer_than_the_record_fails():
    time, vout = approach(12)
    with pytest.raises(pce.MeasureError, match="shorter than the time constant"):
        pce.check_settled(time, vout, 1e-6, 10 / FREQ)
