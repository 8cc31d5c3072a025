#!/usr/bin/env python3
"""Power conversion efficiency over whole RF cycles at the end of a transient record."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

MIN_POINTS_PER_PERIOD = 4


class MeasureError(Exception):
    pass


def run_file(name):
    """A relative name is read from the run folder when signoff gives one."""
    path = Path(name)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    return path


def read_wrdata(path, signals):
    """Time and `signals` value columns of an ngspice wrdata file.

    Both layouts are accepted: a time column before every vector (the default) and a
    single time column (wr_singlescale). One header line (wr_vecnames) is skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            if rows or number > 1:
                raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise MeasureError(f"{path}: rows of {sorted(widths)} columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds values that are not finite")
    width = data.shape[1]
    if width == 2 * signals and np.all(data[:, 0::2] == data[:, :1]):
        time, values = data[:, 0], data[:, 1::2]
    elif width == signals + 1:
        time, values = data[:, 0], data[:, 1:]
    else:
        raise MeasureError(f"{path}: {width} columns do not hold time and {signals} signal(s)")
    if len(time) < 2:
        raise MeasureError(f"{path}: only {len(time)} time point")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [values[:, k] for k in range(signals)]


def window_mean(time, value, start):
    """Time-weighted mean of a sampled signal from start to the record's end."""
    end = time[-1]
    if start < time[0] or start >= end:
        raise MeasureError(f"window from {start:.6g} s does not lie within the record ({time[0]:.6g} to {end:.6g} s)")
    inside = time > start
    t = np.concatenate(([start], time[inside]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside]))
    return np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (end - start)


def available_power(pin_dbm):
    return 1e-3 * 10 ** (pin_dbm / 10)


def pce(time, vout, freq, load, pin_dbm, periods, current=None):
    """PCE in percent, mean output in V and load power in W over the last `periods` RF cycles."""
    if freq <= 0 or load <= 0:
        raise MeasureError(f"frequency {freq} Hz and load {load} ohm must be positive")
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"averaging window of {periods} RF periods is not a whole positive number")
    start = time[-1] - periods / freq
    if start < time[0]:
        raise MeasureError(f"record of {time[-1] - time[0]:.6g} s is shorter than {periods} RF periods")
    points = np.count_nonzero(time > start)
    if points < MIN_POINTS_PER_PERIOD * periods:
        raise MeasureError(f"{points} time points in {periods} RF periods; the record does not resolve the RF cycle")
    power = vout * vout / load if current is None else vout * current
    pout = window_mean(time, power, start)
    if pout <= 0:
        raise MeasureError(f"load power {pout:.4g} W is not positive; check the sign of the load current")
    return 100 * pout / available_power(pin_dbm), window_mean(time, vout, start), pout


def check_settled(time, vout, tau, period):
    """Refuse a record whose output still moves by the settling criterion of measure/settle.py."""
    from measure import settle

    # run as a script, this module and the one that settle imports are two copies
    try:
        moved = settle.drift(time, vout, tau, period)
    except settle.MeasureError as error:
        raise MeasureError(str(error)) from None
    if not moved < settle.LIMIT_PCT:
        raise MeasureError(f"output moved {moved:.3f}% over the last {tau * 1e6:.3g} us, "
                           f"not under {settle.LIMIT_PCT}%: the record has not settled")
    return moved


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata", help="time and v(vout), optionally the load current (relative names are read from $SIGNOFF_DIR)")
    parser.add_argument("--pin-dbm", type=float, required=True, help="available input power")
    parser.add_argument("--freq", type=float, default=915e6, help="RF frequency in Hz")
    parser.add_argument("--load", type=float, default=100e3, help="load resistance in ohm")
    parser.add_argument("--periods", type=int, required=True, help="averaging window in RF periods, ending at the record's end")
    parser.add_argument("--current", action="store_true", help="the file's second signal is the load current in A")
    parser.add_argument("--settle-tau", type=float, required=True,
                        help="output time constant in s; the record must have settled over the last one")
    args = parser.parse_args(argv)
    try:
        time, signals = read_wrdata(run_file(args.wrdata), 2 if args.current else 1)
        current = signals[1] if args.current else None
        efficiency, vout, pout = pce(time, signals[0], args.freq, args.load, args.pin_dbm, args.periods, current)
        moved = check_settled(time, signals[0], args.settle_tau, args.periods / args.freq)
    except MeasureError as error:
        print(f"pce: {error}", file=sys.stderr)
        return 1
    print(f"pce_pct = {efficiency:.4f}")
    print(f"vout_v = {vout:.5f}")
    print(f"pout_uw = {pout * 1e6:.4f}")
    print(f"drift_pct = {moved:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
