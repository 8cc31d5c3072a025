import csv
import subprocess
import sys

import numpy as np
import pytest

from model import pdr
from model.inputs import ModelError, read_table, read_thresholds

CASES = "tests/cases"
TABLE = f"{CASES}/model_table.csv"
THRESHOLDS = f"{CASES}/model_thresholds.csv"
LEVELS = pdr.expected_levels()
STEP = pdr.STEP_DB


def run_pdr(folder, *args):
    return subprocess.run([sys.executable, "model/pdr.py", "--folder", str(folder), *args],
                          capture_output=True, text=True)


def figures_of(run):
    assert run.returncode == 0, run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.fixture(scope="module")
def harvester(tmp_path_factory):
    folder = tmp_path_factory.mktemp("harvester")
    run = run_pdr(folder, "--table", TABLE, "--thresholds", THRESHOLDS, "--transistor-vout", "1.0")
    with open(folder / "sweep.csv") as handle:
        sweep = list(csv.DictReader(handle))
    return figures_of(run), sweep


def step_pce(low, high, first, last):
    """PCE of `high` from first to last dBm and `low` elsewhere, on the sweep's levels."""
    return np.where((LEVELS >= first - 1e-9) & (LEVELS <= last + 1e-9), high, low)


def records_from(pce_up, pce_down):
    vout = lambda pce: np.sqrt(np.asarray(pce) / 100 * pdr.LOAD_OHM * 1e-3 * 10 ** (LEVELS / 10))
    return {"up": [(level, 2, v, True, 10.0) for level, v in zip(LEVELS, vout(pce_up))],
            "down": [(level, 2, v, True, 10.0) for level, v in zip(LEVELS[::-1], vout(pce_down)[::-1])],
            "rest": [(-12.0, 2, 1.0, True, 10.0)]}


def test_pce_of_a_known_point():
    # 0.45 V on 100 kOhm is 2.025 uW against 10 uW at -20 dBm
    assert pdr.pce_pct(0.45, -20.0) == pytest.approx(20.25, rel=1e-9)
    assert pdr.pce_pct(1.0, -13.0) == pytest.approx(19.953, rel=1e-4)


def level(dbm):
    return int(np.flatnonzero(np.isclose(LEVELS, dbm))[0])


def test_sweep_steps_finer_than_a_narrow_dip():
    assert STEP == pytest.approx(0.1)
    assert len(LEVELS) == 171 and LEVELS[0] == -20.0 and LEVELS[-1] == -3.0


def test_span_interpolates_both_crossings():
    pce = step_pce(15.0, 25.0, -15.0, -7.0)
    assert pdr.widest_span(LEVELS, pce) == pytest.approx((-7.0 + STEP / 2) - (-15.0 - STEP / 2))


def test_span_uneven_crossings_keep_their_sides():
    pce = step_pce(10.0, 30.0, -15.0, -7.0)
    pce[level(-15.0 - STEP)] = 18.0
    pce[level(-7.0 + STEP)] = 12.0
    # 20% lies a sixth of a step above the level under -15 and ten eighteenths of one above -7
    assert pdr.widest_span(LEVELS, pce) == pytest.approx((-7.0 + STEP * 10 / 18) - (-15.0 - STEP + STEP / 6))


def test_span_stops_at_the_sweep_ends():
    assert pdr.widest_span(LEVELS, np.full(len(LEVELS), 25.0)) == pytest.approx(17.0)
    assert pdr.widest_span(LEVELS, step_pce(10.0, 30.0, -10.0, -3.0)) == pytest.approx(-3.0 - (-10.0 - STEP / 2))


def test_span_takes_the_widest_run_and_none_gives_zero():
    pce = step_pce(10.0, 30.0, -19.0, -18.0) + step_pce(0.0, 20.0, -12.0, -5.0)
    assert pdr.widest_span(LEVELS, pce) == pytest.approx((-5.0 + STEP / 2) - (-12.0 - STEP / 2))
    assert pdr.widest_span(LEVELS, np.full(len(LEVELS), 19.9)) == 0.0


@pytest.mark.parametrize("swap", [False, True])
def test_worse_direction_in_either_order(swap):
    wide = step_pce(10.0, 30.0, -16.0, -4.0)
    narrow = step_pce(10.0, 30.0, -12.0, -4.0)
    up, down = (narrow, wide) if swap else (wide, narrow)
    figures = pdr.sweep_figures(records_from(up, down))
    assert figures["pdr_up_db"] == pytest.approx(8.0 + STEP if swap else 12.0 + STEP)
    assert figures["pdr_down_db"] == pytest.approx(12.0 + STEP if swap else 8.0 + STEP)
    assert figures["pdr_db"] == pytest.approx(8.0 + STEP)


def test_unsettled_level_counts_under_the_floor():
    records = records_from(step_pce(10.0, 30.0, -16.0, -4.0), step_pce(10.0, 30.0, -16.0, -4.0))
    at, count, vout, _, hold = records["up"][level(-12.0)]
    assert at == -12.0
    records["up"][level(-12.0)] = (at, count, vout, False, hold)
    figures = pdr.sweep_figures(records)
    # the span above the unsettled level is the wider one
    assert figures["pdr_up_db"] == pytest.approx((-4.0 + STEP / 2) - (-12.0 + STEP * 20 / 30))
    assert figures["pdr_down_db"] == pytest.approx(12.0 + STEP)


def sweep_lines():
    lines = [f"level up {level:.3f} 1 0.5 1 5.0" for level in LEVELS]
    lines += [f"level down {level:.3f} 1 0.5 1 5.0" for level in LEVELS[::-1]]
    return lines + ["level rest -12.000 2 1.1 1 9.0", "done"]


def test_parse_accepts_a_whole_run():
    records = pdr.parse_run(sweep_lines())
    assert len(records["up"]) == len(records["down"]) == len(LEVELS)
    assert records["rest"][0][2] == 1.1


@pytest.mark.parametrize("damage", ["garbled", "unfinished", "short", "extra"])
def test_parse_rejects_a_damaged_run(damage):
    lines = sweep_lines()
    if damage == "garbled":
        lines[3] = "level up -18.500 1 zero 1 5.0"
    elif damage == "unfinished":
        lines = lines[:-1]
    elif damage == "short":
        del lines[10]
    else:
        lines.insert(5, "VVP warning: something")
    with pytest.raises(ModelError):
        pdr.parse_run(lines)


def test_reads_the_test_tables():
    table = read_table(TABLE)
    assert [len(table[count]) for count in (1, 2, 3)] == [6, 10, 9]
    assert table[3][-1] == (-3.0, 3.38, 1.0)
    assert read_thresholds(THRESHOLDS)["d3"] == (1.488, 1.53)


@pytest.mark.parametrize("table, thresholds, message", [
    (f"{CASES}/model_absent.csv", THRESHOLDS, "no such file"),
    (f"{CASES}/model_table_no_tau.csv", THRESHOLDS, "lacks tau_us"),
    (f"{CASES}/model_table_text.csv", THRESHOLDS, "not a number"),
    (TABLE, f"{CASES}/model_thresholds_no_d3.csv", "no row for d3"),
    (TABLE, f"{CASES}/model_absent.csv", "no such file"),
])
def test_bad_input_fails(tmp_path, table, thresholds, message):
    run = run_pdr(tmp_path, "--table", table, "--thresholds", thresholds)
    assert run.returncode != 0
    assert message in run.stderr
    assert run.stdout == ""


def test_known_span_through_the_model(tmp_path):
    # every count has the same table, so the loop cannot change the settled output
    table = read_table(f"{CASES}/model_span_table.csv")
    pins, vouts, _ = zip(*table[1])
    fine = np.arange(-20.0, -3.0 + 1e-9, 0.001)
    good = fine[pdr.pce_pct(np.interp(fine, pins, vouts), fine) >= 20.0]
    assert good.max() - good.min() == pytest.approx(9.79, abs=0.01)

    figures = figures_of(run_pdr(tmp_path, "--table", f"{CASES}/model_span_table.csv", "--thresholds", THRESHOLDS))
    assert figures["pdr_up_db"] == pytest.approx(good.max() - good.min(), abs=STEP + 0.02)
    assert figures["pdr_down_db"] == pytest.approx(good.max() - good.min(), abs=STEP + 0.02)
    assert figures["unsettled_levels"] == 0


def test_harvester_sweep_counts_and_clamp(harvester):
    _, sweep = harvester
    assert len(sweep) == 2 * len(LEVELS)
    by_level = {(row["direction"], float(row["pin_dbm"])): row for row in sweep}
    # count 1 below U1 on the way up, count 2 held down to D2 on the way down
    assert by_level[("up", -14.0)]["count"] == "1"
    assert by_level[("down", -14.0)]["count"] == "2"
    assert float(by_level[("down", -14.0)]["vout_v"]) == pytest.approx(0.92, rel=2e-3)
    # count 3 clamped at U3 at -3 dBm, its table's 3.38 V notwithstanding
    for direction in ("up", "down"):
        assert by_level[(direction, -3.0)]["count"] == "3"
        assert float(by_level[(direction, -3.0)]["vout_v"]) == pytest.approx(3.35, abs=1e-4)


def continuous_spans(table, thresholds):
    """Widest 20% spans rising and falling on a 1 mdB grid, each count held until its table meets its threshold."""
    fine = np.arange(-20.0, -3.0 + 1e-9, 0.001)
    out = {count: np.interp(fine, [p for p, _, _ in table[count]], [v for _, v, _ in table[count]]) for count in (1, 2, 3)}
    out[3] = np.minimum(out[3], thresholds["u3"][0])
    add1 = fine[np.argmax(out[1] >= thresholds["u1"][0])]
    add2 = fine[np.argmax(out[2] >= thresholds["u2"][0])]
    drop3 = fine[::-1][np.argmax(out[3][::-1] < thresholds["d3"][0])]
    drop2 = fine[::-1][np.argmax(out[2][::-1] < thresholds["d2"][0])]
    rising = np.where(fine < add1, out[1], np.where(fine < add2, out[2], out[3]))
    falling = np.where(fine > drop3, out[3], np.where(fine > drop2, out[2], out[1]))
    spans = []
    for vout in (rising, falling):
        good = np.flatnonzero(pdr.pce_pct(vout, fine) >= 20.0)
        runs = np.split(good, np.flatnonzero(np.diff(good) > 1) + 1)
        spans.append(max(fine[run[-1]] - fine[run[0]] for run in runs))
    return spans


def test_harvester_figures(harvester):
    figures, _ = harvester
    # the rising input stays on count 1 up to U1, so it is the worse direction; the sweep meets each
    # hand-over up to one step late, so its spans lie within a step under the continuous ones
    rising, falling = continuous_spans(read_table(TABLE), read_thresholds(THRESHOLDS))
    assert rising == pytest.approx(10.27, abs=0.005) and falling == pytest.approx(11.28, abs=0.005)
    assert rising - STEP - 0.02 <= figures["pdr_up_db"] <= rising + 0.02
    assert falling - STEP - 0.02 <= figures["pdr_down_db"] <= falling + 0.02
    assert figures["pdr_db"] == figures["pdr_up_db"]
    # from rest: count 3 falls under D3, and count 2 settles on its table's 1.15 V
    assert figures["vout_m12_v"] == pytest.approx(1.15, rel=2e-3)
    assert figures["vout_error_pct"] == pytest.approx(100 * (figures["vout_m12_v"] - 1.0), rel=1e-3)
    assert figures["unsettled_levels"] == 0
    assert 0 < figures["model_seconds"] < 60
