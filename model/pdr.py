#!/usr/bin/env python3
"""Power dynamic range of the real-number model, swept up from reset and down again, and its output at -12 dBm from rest."""
import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.inputs import (ModelError, compile_model, read_table, read_thresholds, run_model,  # noqa: E402
                          work_folder, write_model_inputs)

LOAD_OHM = 100e3
PCE_FLOOR_PCT = 20.0
FIRST_DBM = -20.0
LAST_DBM = -3.0
# a dip under 20% between a count's fall and its hand-over can be 0.2 dB wide, so the sweep steps finer than that
STEP_DB = 0.1
REST_DBM = -12.0
LEVEL = re.compile(r"^level (up|down|rest) (\S+) ([123]) (\S+) ([01]) (\S+)$")


def pce_pct(vout, pin_dbm):
    return 100.0 * np.asarray(vout) ** 2 / LOAD_OHM / (1e-3 * 10.0 ** (np.asarray(pin_dbm) / 10.0))


def widest_span(levels, pce):
    """Widest contiguous span of levels with PCE at or above the floor, in dB; crossings are
    interpolated between neighbouring levels, and a span that reaches the sweep's end stops there."""
    levels = np.asarray(levels, dtype=float)
    pce = np.asarray(pce, dtype=float)
    if len(levels) != len(pce) or len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise ModelError("levels must rise, with one PCE each")
    good = pce >= PCE_FLOOR_PCT
    widest = 0.0
    k = 0
    while k < len(levels):
        if not good[k]:
            k += 1
            continue
        first = k
        while k + 1 < len(levels) and good[k + 1]:
            k += 1
        last = k
        low = levels[first] if first == 0 else crossing(levels, pce, first - 1)
        high = levels[last] if last == len(levels) - 1 else crossing(levels, pce, last)
        widest = max(widest, high - low)
        k += 1
    return widest


def crossing(levels, pce, k):
    share = (PCE_FLOOR_PCT - pce[k]) / (pce[k + 1] - pce[k])
    return levels[k] + share * (levels[k + 1] - levels[k])


def expected_levels():
    return np.round(np.arange(FIRST_DBM, LAST_DBM + STEP_DB / 2, STEP_DB), 6)


def parse_run(lines):
    """Sweep records by direction and the run from rest, from the sweep bench's printout."""
    records = {"up": [], "down": [], "rest": []}
    done = False
    for line in lines:
        match = LEVEL.match(line.strip())
        if match:
            direction, level, count, vout, settled, hold_us = match.groups()
            try:
                records[direction].append((float(level), int(count), float(vout), settled == "1", float(hold_us)))
            except ValueError:
                raise ModelError(f"unparsed line from the model: {line}") from None
        elif line.strip() == "done" and not done:
            done = True
        else:
            raise ModelError(f"unparsed line from the model: {line}")
    if not done:
        raise ModelError("the model's run did not finish")
    levels = expected_levels()
    for direction, order in (("up", levels), ("down", levels[::-1])):
        got = np.array([record[0] for record in records[direction]])
        if len(got) != len(order) or np.any(np.abs(got - order) > 1e-6):
            raise ModelError(f"the {direction} sweep has levels {got.tolist()}, want {order.tolist()}")
    if len(records["rest"]) != 1 or abs(records["rest"][0][0] - REST_DBM) > 1e-6:
        raise ModelError(f"want one run from rest at {REST_DBM} dBm, got {records['rest']}")
    return records


def sweep_figures(records):
    """PDR of each direction and the worse of the two. A level that never settled counts as under the floor."""
    figures = {}
    for direction in ("up", "down"):
        rows = sorted(records[direction])
        levels = np.array([row[0] for row in rows])
        pce = pce_pct([row[2] for row in rows], levels)
        pce = np.where([row[3] for row in rows], pce, 0.0)
        figures[f"pdr_{direction}_db"] = widest_span(levels, pce)
    figures["pdr_db"] = min(figures["pdr_up_db"], figures["pdr_down_db"])
    return figures


def write_sweep(records, path):
    with open(path, "w") as handle:
        handle.write("direction,pin_dbm,count,vout_v,pce_pct\n")
        for direction in ("up", "down"):
            for level, count, vout, settled, _ in records[direction]:
                pce = float(pce_pct(vout, level)) if settled else float("nan")
                handle.write(f"{direction},{level:.1f},{count},{vout:.5f},{pce:.3f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", required=True, help="per-count CSV: count,pin_dbm,vout_v,tau_us")
    parser.add_argument("--thresholds", required=True, help="CSV: name,trip_v,release_v for u1 u2 u3 d2 d3")
    parser.add_argument("--transistor-vout", type=float, help="closed-loop transistor output at -12 dBm, V")
    parser.add_argument("--folder", help="work folder (default $SIGNOFF_DIR, else build/model)")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if args.transistor_vout is not None and not args.transistor_vout > 0:
            raise ModelError(f"--transistor-vout {args.transistor_vout} must be a positive voltage")
        table = read_table(args.table)
        thresholds = read_thresholds(args.thresholds)
        folder = work_folder(args.folder, "model")
        plusargs = write_model_inputs(table, thresholds, folder)
        image = compile_model("sweep_tb", "model/sweep_tb.sv", folder)
        records = parse_run(run_model(image, plusargs))
        figures = sweep_figures(records)
        write_sweep(records, folder / "sweep.csv")
    except (ModelError, OSError) as error:
        print(f"pdr: {error}", file=sys.stderr)
        return 1

    rest = records["rest"][0]
    if not rest[3]:
        print(f"pdr: the run from rest at {REST_DBM} dBm did not settle", file=sys.stderr)
        return 1
    figures["vout_m12_v"] = rest[2]
    if args.transistor_vout is not None:
        figures["vout_error_pct"] = 100.0 * abs(rest[2] - args.transistor_vout) / args.transistor_vout
    figures["unsettled_levels"] = sum(not record[3] for direction in ("up", "down") for record in records[direction])
    figures["model_seconds"] = time.monotonic() - start
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
