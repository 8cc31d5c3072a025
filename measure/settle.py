#!/usr/bin/env python3
"""Settling check of a table point: the output must move less than a limit over the last time constant."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.pce import MeasureError, read_wrdata, run_file  # noqa: E402

LIMIT_PCT = 0.2


def level(time, value, at, period):
    """Value at a time, or its mean over the period that ends there."""
    if period == 0:
        return np.interp(at, time, value)
    t = np.linspace(at - period, at, 257)
    v = np.interp(t, time, value)
    return np.sum(0.5 * (v[1:] + v[:-1])) / (len(t) - 1)


def drift(time, vout, tau, period=0.0):
    """Movement of the output over the last tau, in percent of its final value."""
    if tau <= 0 or period < 0:
        raise MeasureError(f"time constant {tau} s and averaging period {period} s must be positive")
    end = time[-1]
    if end - tau - period < time[0]:
        raise MeasureError(f"record of {end - time[0]:.6g} s is shorter than the time constant of {tau:.6g} s plus the averaging period")
    final = level(time, vout, end, period)
    earlier = level(time, vout, end - tau, period)
    if final == 0:
        raise MeasureError("final output is zero; drift cannot be normalised")
    return 100 * abs(final - earlier) / abs(final)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata", help="time and v(vout) (relative names are read from $SIGNOFF_DIR)")
    parser.add_argument("--tau", type=float, required=True, help="output time constant in s")
    parser.add_argument("--period", type=float, default=0.0, help="average each end over this period in s, to remove RF ripple")
    parser.add_argument("--limit-pct", type=float, default=LIMIT_PCT, help="largest accepted movement over the last tau")
    args = parser.parse_args(argv)
    try:
        time, signals = read_wrdata(run_file(args.wrdata), 1)
        moved = drift(time, signals[0], args.tau, args.period)
    except MeasureError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"settled = {int(moved < args.limit_pct)}")
    print(f"drift_pct = {moved:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
