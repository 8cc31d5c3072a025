#!/usr/bin/env python3
"""Stage counts, settling cycles and late count changes from the controller's stage_on outputs."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.pce import MeasureError, read_wrdata, run_file  # noqa: E402

HOLD_CYCLES = 16


def stage_count(on2, on3, vdd):
    half = vdd / 2
    return 1 + (on2 > half).astype(int) + (on3 > half).astype(int)


def changes(time, on2, on3, vdd):
    """Times of every count change, each interpolated where its output crosses vdd/2, and the new count."""
    count = stage_count(on2, on3, vdd)
    events = []
    for k in np.nonzero(count[1:] != count[:-1])[0]:
        crossings = []
        for signal in (on2, on3):
            if (signal[k] > vdd / 2) != (signal[k + 1] > vdd / 2):
                share = (vdd / 2 - signal[k]) / (signal[k + 1] - signal[k])
                crossings.append(time[k] + share * (time[k + 1] - time[k]))
        events.append((max(crossings), count[k + 1]))
    return count, events


def dwell_results(time, on2, on3, vdd, clock, steps, expected):
    """Final count of each dwell, count errors, settling in cycles after each step and late changes."""
    if clock <= 0 or vdd <= 0:
        raise MeasureError(f"clock period {clock} s and vdd {vdd} V must be positive")
    steps = list(steps)
    if len(expected) != len(steps) + 1:
        raise MeasureError(f"{len(steps)} steps make {len(steps) + 1} dwells, but {len(expected)} expected counts were given")
    if steps != sorted(steps) or len(set(steps)) != len(steps):
        raise MeasureError("step times must rise")
    bounds = [time[0]] + steps + [time[-1]]
    hold = HOLD_CYCLES * clock
    for start, end in zip(bounds[:-1], bounds[1:]):
        if end - start <= hold:
            raise MeasureError(f"dwell from {start:.6g} s to {end:.6g} s is not longer than {HOLD_CYCLES} clock cycles")
    count, events = changes(time, on2, on3, vdd)

    finals = []
    late = 0
    settle = []
    for index, (start, end) in enumerate(zip(bounds[:-1], bounds[1:])):
        last = index == len(bounds) - 2
        before_end = time <= end if last else time < end
        finals.append(int(count[np.nonzero(before_end)[0][-1]]))
        inside = [when for when, _ in events if start <= when and (when <= end if last else when < end)]
        late += sum(1 for when in inside if when > end - hold)
        if index > 0:
            settle.append((inside[-1] - start) / clock if inside else 0.0)
    errors = sum(1 for final, want in zip(finals, expected) if final != want)
    return finals, errors, settle, late


def number_list(text):
    try:
        return [float(word) for word in text.split(",") if word.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a comma-separated list of numbers: {text}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata", help="time, v(on2) and v(on3) (relative names are read from $SIGNOFF_DIR)")
    parser.add_argument("--clock", type=float, default=250e-9, help="clock period in s")
    parser.add_argument("--vdd", type=float, required=True, help="control rail in V; a stage is on above vdd/2")
    parser.add_argument("--steps", type=number_list, required=True, help="input step times in s, comma-separated")
    parser.add_argument("--expected", type=number_list, required=True, help="expected final count of each dwell, comma-separated")
    args = parser.parse_args(argv)
    try:
        if any(want not in (1, 2, 3) for want in args.expected):
            raise MeasureError(f"expected counts {args.expected} must each be 1, 2 or 3")
        time, (on2, on3) = read_wrdata(run_file(args.wrdata), 2)
        if args.steps and (args.steps[0] <= time[0] or args.steps[-1] >= time[-1]):
            raise MeasureError(f"step times {args.steps} do not lie within the record ({time[0]:.6g} to {time[-1]:.6g} s)")
        finals, errors, settle, late = dwell_results(time, on2, on3, args.vdd, args.clock, args.steps, args.expected)
        if not settle:
            raise MeasureError("no step given, so there is no settling to measure")
    except MeasureError as error:
        print(f"counts: {error}", file=sys.stderr)
        return 1
    print(f"count_errors = {errors}")
    print(f"settle_cycles = {max(settle):.2f}")
    for index, cycles in enumerate(settle, start=1):
        print(f"settle_cycles_step{index} = {cycles:.2f}")
    print(f"hold_changes = {late}")
    for index, final in enumerate(finals):
        print(f"count_dwell{index} = {final}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
