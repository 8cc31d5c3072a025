#!/usr/bin/env python3
"""Per-count tables of the rectifier core's settled output against available power."""
import argparse
import csv
import os
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.pce import MeasureError, available_power, read_wrdata  # noqa: E402
from measure.tail import settled_output, period_means  # noqa: E402
from model.pdr import pce_pct  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOAD = 100e3
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# levels of each count: each count is tabled past the levels where the thresholds hand it over, so that
# both sweep directions meet tabled levels; with U1 = D2 = 0.5 V, U2 = 1.30 V and D3 = 1.0 V count 1
# reaches U1 between -16.6 and -14.0 dBm, count 2 falls under D2 near -17 dBm and reaches U2 between
# -13.0 and -11.0 dBm, and count 3 falls under D3 between -15.1 and -14.0 dBm, so its table goes on to
# -16 dBm; at slow_cold that point is refused (stage 1's node still climbs), where count 3 hands over
# near -14.0 dBm, between tabled points
LEVELS = {
    1: [-20, -18, -16, -14, -12, -10],
    2: [-18, -16, -14, -12, -10, -8],
    3: [-16, -14, -12, -10, -8, -6, -4, -3],
}

# the storage is held for 0.3 us under a fast clock, then each record holds three clock-period means
# (about three time constants at counts 2 and 3, 0.25 to 0.3 us) or five at count 1 (up to 0.8 us)
RECORD = {1: 1.55e-6, 2: 1.05e-6, 3: 1.05e-6}
SKIP = 0.3e-6
# time constants of long settled runs at typical, for a record that settled before it could show one
NOMINAL_TAU = {1: 0.84e-6, 2: 0.27e-6, 3: 0.25e-6}

# largest step from the last clock-period mean to the fitted final value that is taken without a rerun
ACCEPT_PCT = 1.0
# below 0.5 V a step of 5 mV is taken too; it moves PCE by under 0.2 points there
ACCEPT_V = 5e-3
# a longer fitted time constant than the record can show is drift of the inner nodes, not a tail
LONGEST_TAU = 2e-6
ATTEMPTS = 5
# a count with fewer settled points than this cannot stand for its curve
MIN_POINTS = 3

# settled split of the stacked storage, n1 and n2 over vout
SPLIT = {1: (1.0, 1.0), 2: (0.53, 1.0), 3: (0.355, 0.68)}

# rough efficiency of each count for a first precharge, before a table run has written its own
FIRST_PCE = {
    1: {-20: 2, -18: 4, -16: 9.5, -14: 12, -12: 10, -10: 8},
    2: {-18: 8, -16: 16, -14: 25, -12: 31, -10: 27, -8: 20},
    3: {-16: 20, -14: 30, -12: 25, -10: 33, -8: 40, -6: 36, -4: 30, -3: 27},
}


def read_precharge(path, corner):
    """Starting outputs by (count, level) for one corner, from a file written by an earlier table run."""
    starts = {}
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no precharge file {path}")
    with path.open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
        for number, row in enumerate(csv.DictReader(lines), start=2):
            try:
                if row["corner"] != corner:
                    continue
                key = (int(row["count"]), float(row["pin_dbm"]))
                starts[key] = (float(row["vout_v"]), float(row["n1_v"]), float(row["n2_v"]))
            except (KeyError, TypeError, ValueError):
                raise MeasureError(f"{path}:{number}: unreadable precharge row {row}") from None
    if not starts:
        raise MeasureError(f"{path}: no precharge rows for corner {corner}")
    return starts


def guess(count, level, starts):
    """Precharge of one point: the recorded start, or a first guess split as the count splits."""
    if (count, float(level)) in starts:
        return starts[(count, float(level))]
    vout = np.sqrt(FIRST_PCE[count][level] / 100 * available_power(level) * LOAD)
    low, high = SPLIT[count]
    return vout, low * vout, high * vout


def deck_text(header, netlist, count, level, start, record):
    vout, n1, n2 = start
    template = (ROOT / "benches/table_point.sp").read_text().splitlines()
    lines = [template[0],
             f".include {header}",
             f".include {netlist}",
             f".include {Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / STDCELLS}",
             f".param count={count} pin_dbm={level} record={record:.4g}",
             f".param vout_start={vout:.5f} n1_start={n1:.5f} n2_start={n2:.5f}",
             ".csparam record={record}"]
    lines += [line.replace("$ROOT", str(ROOT)) for line in template[1:]]
    return "\n".join(lines) + "\n"


def spiceinit():
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {models / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def run_point(folder, header, netlist, count, level, start, record, timeout):
    """One precharged run; returns the settled output, time constant, inner nodes and CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck_text(header, netlist, count, level, start, record))
    begun = clock.time()
    with (folder / "run.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=timeout, env={**os.environ, "HOME": str(folder)})
    seconds = clock.time() - begun
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on count {count} at {level} dBm (exit {result.returncode}, {folder / 'run.log'})")
    time, (vout, n1, n2) = read_wrdata(folder / "output.txt", 3)
    if time[-1] < 0.99 * record:
        raise MeasureError(f"count {count} at {level} dBm stopped at {time[-1]:.4g} s of {record:.4g} s")
    final, tau = settled_output(time, vout, SKIP)
    if tau == 0:
        tau = NOMINAL_TAU[count]
    inner = [period_means(time, node, time[-1] - 1e-6)[1][-1] for node in (n1, n2)]
    return {"count": count, "pin_dbm": level, "vout_v": final, "tau_us": tau * 1e6,
            "last_v": period_means(time, vout, time[-1] - 1e-6)[1][-1],
            "n1_v": inner[0], "n2_v": inner[1], "seconds": seconds}


def settle_point(folder, header, netlist, count, level, start, record, timeout):
    """Runs of one point until its tail fit lies within ACCEPT_PCT of the last mean.

    A fit whose time constant is longer than LONGEST_TAU says only that the inner nodes
    still drift, so the next run continues from where the last one ended; otherwise it
    starts from the fit, with the inner nodes scaled alike.
    """
    seconds = 0.0
    for attempt in range(1, ATTEMPTS + 1):
        try:
            row = run_point(folder / f"attempt{attempt}", header, netlist, count, level, start, record, timeout)
        except MeasureError as error:
            raise MeasureError(f"count {count} at {level} dBm: {error}") from None
        seconds += row["seconds"]
        step = 100 * abs(row["vout_v"] - row["last_v"]) / row["vout_v"]
        trusted = row["tau_us"] * 1e-6 <= LONGEST_TAU
        if (step <= ACCEPT_PCT or abs(row["vout_v"] - row["last_v"]) <= ACCEPT_V) and trusted:
            return {**row, "seconds": seconds, "attempts": attempt, "step_pct": step}
        if trusted:
            scale = row["vout_v"] / row["last_v"]
            start = (row["vout_v"], row["n1_v"] * scale, row["n2_v"] * scale)
        else:
            start = (row["last_v"], row["n1_v"], row["n2_v"])
    raise MeasureError(f"count {count} at {level} dBm: the fit still moves {step:.2f}% from the last mean "
                       f"(time constant {row['tau_us']:.2f} us) after {ATTEMPTS} runs ({folder})")


def build(header, netlist, folder, starts, jobs, timeout, scale=1.0):
    points = [(count, level) for count in (1, 2, 3) for level in LEVELS[count]]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(settle_point, folder / f"count{count}_{level}", header, netlist, count, level,
                               guess(count, level, starts), RECORD[count] * scale, timeout)
                   for count, level in points]
        rows, refused = [], []
        for (count, level), future in zip(points, futures):
            try:
                rows.append(future.result())
            except MeasureError as error:
                refused.append((count, level, str(error)))
    for count in LEVELS:
        if sum(row["count"] == count for row in rows) < MIN_POINTS:
            raise MeasureError(f"count {count} keeps fewer than {MIN_POINTS} settled points: "
                               + "; ".join(reason for _, _, reason in refused))
    return rows, refused


def write_table(rows, path):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["count", "pin_dbm", "vout_v", "tau_us"])
        for row in sorted(rows, key=lambda r: (r["count"], r["pin_dbm"])):
            writer.writerow([row["count"], row["pin_dbm"], f"{row['vout_v']:.5f}", f"{row['tau_us']:.4f}"])


def write_precharge(rows, corner, path):
    """Settled points as the next run's precharge, merged with the other corners already in the file."""
    path = Path(path)
    kept = []
    if path.is_file():
        with path.open() as handle:
            lines = [line for line in handle if not line.startswith("#")]
            kept = [row for row in csv.DictReader(lines) if row["corner"] != corner]
    with path.open("w", newline="") as handle:
        handle.write("# written by measure/tables.py from the settled points of a model bench run; "
                     "each is the next run's precharge\n")
        writer = csv.DictWriter(handle, ["corner", "count", "pin_dbm", "vout_v", "n1_v", "n2_v"])
        writer.writeheader()
        for row in kept:
            writer.writerow(row)
        for row in sorted(rows, key=lambda r: (r["count"], r["pin_dbm"])):
            writer.writerow({"corner": corner, "count": row["count"], "pin_dbm": row["pin_dbm"],
                             "vout_v": f"{row['vout_v']:.4f}", "n1_v": f"{row['n1_v']:.4f}",
                             "n2_v": f"{row['n2_v']:.4f}"})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=None, help="table file (default: $SIGNOFF_DIR/table.csv)")
    parser.add_argument("--precharge", default=str(ROOT / "model/precharge.csv"))
    parser.add_argument("--write-precharge", default=None, help="merge this run's settled points into a precharge file")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--timeout", type=float, default=1800)
    parser.add_argument("--scale", type=float, default=1.0, help="record length over the usual one")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/tables"))
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        corner = os.environ.get("SIGNOFF_CORNER")
        if not (header and netlist and corner):
            raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set")
        starts = read_precharge(args.precharge, corner) if Path(args.precharge).is_file() else {}
        rows, refused = build(header, netlist, folder / "points", starts, args.jobs, args.timeout, args.scale)
        for count, level, reason in refused:
            print(f"refused: {reason}")
        write_table(rows, args.out or folder / "table.csv")
        if args.write_precharge:
            write_precharge(rows, corner, args.write_precharge)
    except (MeasureError, subprocess.TimeoutExpired, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    for row in sorted(rows, key=lambda r: (r["count"], r["pin_dbm"])):
        print(f"count {row['count']} at {row['pin_dbm']} dBm: {row['vout_v']:.4f} V, "
              f"{pce_pct(row['vout_v'], row['pin_dbm']):.2f}%, tau {row['tau_us']:.3f} us, "
              f"last {row['last_v']:.4f} V, {row['attempts']} run(s), {row['seconds']:.0f} s")
    print(f"table_cpu_s = {sum(row['seconds'] for row in rows):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
