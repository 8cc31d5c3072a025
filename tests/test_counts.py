import numpy as np
import pytest

from measure import counts

CASES = "tests/cases"
CLOCK = 250e-9
VDD = 1.2
EDGE = 1e-9


def waveform(start_count, changes, end, high=VDD, low=0.0):
    """on2 and on3 for a count that starts at start_count and changes at the given times, with 1 ns edges."""
    times, values = [0.0], [start_count]
    for when, count in changes:
        times += [when, when + EDGE]
        values += [values[-1], count]
    times.append(end)
    values.append(values[-1])
    values = np.array(values)
    return np.array(times), np.where(values >= 2, high, low), np.where(values >= 3, high, low)


def up_then_down(first, second):
    """Step up at 10 us settling in `first` cycles, step down at 20 us settling in `second` cycles."""
    changes = [(10e-6 + first / 2 * CLOCK, 2), (10e-6 + first * CLOCK, 3),
               (20e-6 + second / 2 * CLOCK, 2), (20e-6 + second * CLOCK, 1)]
    return waveform(1, changes, 30e-6)


@pytest.mark.parametrize("first, second", [(10, 20), (20, 10)])
def test_worst_settling_in_either_order(first, second):
    time, on2, on3 = up_then_down(first, second)
    finals, errors, settle, late = counts.dwell_results(time, on2, on3, VDD, CLOCK, [10e-6, 20e-6], [1, 3, 1])
    assert finals == [1, 3, 1]
    assert errors == 0
    assert max(settle) == pytest.approx(20 + 0.5 * EDGE / CLOCK, abs=1e-3)
    assert settle == pytest.approx([first + 0.5 * EDGE / CLOCK, second + 0.5 * EDGE / CLOCK], abs=1e-3)
    assert late == 0


def test_settling_runs_to_the_last_change_not_the_first():
    time, on2, on3 = up_then_down(10, 4)
    settle = counts.dwell_results(time, on2, on3, VDD, CLOCK, [10e-6, 20e-6], [1, 3, 1])[2]
    assert settle == pytest.approx([10, 4], abs=0.01)


def test_clock_period_scales_cycles():
    time, on2, on3 = up_then_down(10, 20)
    assert max(counts.dwell_results(time, on2, on3, VDD, 2 * CLOCK, [10e-6, 20e-6], [1, 3, 1])[2]) == pytest.approx(10, abs=0.01)


def test_step_without_change_settles_at_zero():
    time, on2, on3 = waveform(2, [(15e-6, 3)], 30e-6)
    finals, errors, settle, late = counts.dwell_results(time, on2, on3, VDD, CLOCK, [10e-6, 20e-6], [2, 3, 3])
    assert finals == [2, 3, 3]
    assert settle == pytest.approx([5e-6 / CLOCK, 0], abs=0.01)
    time, on2, on3 = waveform(2, [], 30e-6)
    assert counts.dwell_results(time, on2, on3, VDD, CLOCK, [10e-6, 20e-6], [2, 2, 2])[2] == [0, 0]


def test_wrong_final_counts_are_errors():
    time, on2, on3 = up_then_down(10, 20)
    assert counts.dwell_results(time, on2, on3, VDD, CLOCK, [10e-6, 20e-6], [1, 2, 1])[1] == 1
    assert counts.dwell_results(time, on2, on3, VDD, CLOCK, [10e-6, 20e-6], [3, 1, 3])[1] == 3


def test_outputs_are_read_against_half_the_rail():
    time, on2, on3 = waveform(3, [], 30e-6, high=0.65)
    assert counts.dwell_results(time, on2, on3, VDD, CLOCK, [10e-6], [3, 3])[0] == [3, 3]
    time, on2, on3 = waveform(3, [], 30e-6, high=0.55)
    assert counts.dwell_results(time, on2, on3, VDD, CLOCK, [10e-6], [1, 1])[0] == [1, 1]
    time, on2, on3 = waveform(3, [], 30e-6, high=0.65)
    assert counts.dwell_results(time, on2, on3, 1.4, CLOCK, [10e-6], [1, 1])[0] == [1, 1]


def test_changes_late_in_a_dwell_are_counted():
    # a limit cycle in the last 16 cycles before the 20 us step, and one change 20 cycles before it
    changes = [(10e-6 + 2 * CLOCK, 2), (20e-6 - 20 * CLOCK, 3), (20e-6 - 12 * CLOCK, 2), (20e-6 - 6 * CLOCK, 3),
               (20e-6 + 2 * CLOCK, 2)]
    time, on2, on3 = waveform(1, changes, 30e-6)
    finals, errors, settle, late = counts.dwell_results(time, on2, on3, VDD, CLOCK, [10e-6, 20e-6], [1, 3, 2])
    assert finals == [1, 3, 2]
    assert late == 2
    assert max(settle) == pytest.approx(34 + 0.5 * EDGE / CLOCK, abs=1e-3)


def test_late_change_in_the_last_dwell_is_counted():
    time, on2, on3 = waveform(1, [(10e-6 + 2 * CLOCK, 2), (30e-6 - 3 * CLOCK, 3)], 30e-6)
    assert counts.dwell_results(time, on2, on3, VDD, CLOCK, [10e-6], [1, 3])[3] == 1


def test_dwell_shorter_than_the_hold_window_fails():
    time, on2, on3 = up_then_down(10, 20)
    with pytest.raises(counts.MeasureError, match="16 clock cycles"):
        counts.dwell_results(time, on2, on3, VDD, CLOCK, [10e-6, 12e-6], [1, 3, 1])


def test_expected_counts_must_match_the_dwells():
    time, on2, on3 = up_then_down(10, 20)
    with pytest.raises(counts.MeasureError, match="dwells"):
        counts.dwell_results(time, on2, on3, VDD, CLOCK, [10e-6, 20e-6], [1, 3])


def parse(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_command_line_known_answer(capsys):
    # from count 3: down to 1 by 4 us; step at 10 us up in 10 cycles; step at 20 us down in 20 cycles
    code = counts.main([f"{CASES}/counts_two_steps.txt", "--vdd", "1.2", "--steps", "10e-6,20e-6", "--expected", "1,3,1"])
    lines = parse(capsys.readouterr().out)
    assert code == 0
    assert lines == {"count_errors": "0", "settle_cycles": "20.00", "settle_cycles_step1": "10.00",
                     "settle_cycles_step2": "20.00", "hold_changes": "0",
                     "count_dwell0": "1", "count_dwell1": "3", "count_dwell2": "1"}


def test_command_line_counts_errors(capsys):
    assert counts.main([f"{CASES}/counts_two_steps.txt", "--vdd", "1.2", "--steps", "10e-6,20e-6", "--expected", "1,2,1"]) == 0
    assert parse(capsys.readouterr().out)["count_errors"] == "1"


@pytest.mark.parametrize("steps", ["0,20e-6", "10e-6,30e-6", "10e-6,40e-6"])
def test_step_outside_the_record_fails(steps, capsys):
    assert counts.main([f"{CASES}/counts_two_steps.txt", "--vdd", "1.2", "--steps", steps, "--expected", "1,3,1"]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["missing.txt", "wrdata_empty.txt", "wrdata_truncated.txt", "wrdata_text.txt"])
def test_bad_files_fail(name, capsys):
    assert counts.main([f"{CASES}/{name}", "--vdd", "1.2", "--steps", "1e-6", "--expected", "3,3"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("counts: ")


def test_expected_count_out_of_range_fails(capsys):
    assert counts.main([f"{CASES}/counts_two_steps.txt", "--vdd", "1.2", "--steps", "10e-6,20e-6", "--expected", "1,4,1"]) == 1
