#!/usr/bin/env python3
"""Control-rail current: the analog blocks' measured current plus the routed controller's power."""
import argparse
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


def read_analog_current(path):
    """Mean rail current in amperes, written by the rail bench as one number."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no analog current file {path}")
    words = path.read_text().split()
    if len(words) != 1 or not re.fullmatch(NUMBER, words[0]):
        raise MeasureError(f"{path}: expected one number, found {words[:4]}")
    current = float(words[0])
    if current <= 0:
        raise MeasureError(f"{path}: rail current {current} A is not a drawn current")
    return current


def read_total_power(path):
    """Total power in watts from an OpenSTA report_power table."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no routed controller power report {path}; the controller has not been through the flow")
    totals = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] == "Total":
            numbers = [w for w in words[1:] if re.fullmatch(NUMBER, w)]
            if len(numbers) < 4:
                raise MeasureError(f"{path}: unreadable Total line: {line.strip()}")
            totals.append(float(numbers[3]))
    if len(totals) != 1:
        raise MeasureError(f"{path}: expected one Total line, found {len(totals)}")
    if totals[0] <= 0:
        raise MeasureError(f"{path}: total power {totals[0]} W is not a power")
    return totals[0]


def rail_current(analog_a, controller_w, vdd):
    if vdd <= 0:
        raise MeasureError(f"rail voltage {vdd} V")
    return analog_a + controller_w / vdd


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--analog", default=None, help="file with the analog rail current in A (default: $SIGNOFF_DIR/idd.txt)")
    parser.add_argument("--power", default="build/flow/stage_count/reports/power.rpt", help="routed controller's report_power")
    parser.add_argument("--vdd", type=float, default=None, help="rail voltage (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        analog = args.analog or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "idd.txt")
        vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
        if vdd != vdd:
            raise MeasureError("no rail voltage: give --vdd or set SIGNOFF_VDD")
        analog_a = read_analog_current(analog)
        controller_w = read_total_power(args.power)
        total = rail_current(analog_a, controller_w, vdd)
    except MeasureError as error:
        print(f"rail: {error}", file=sys.stderr)
        return 1
    print(f"idd_analog_ua = {analog_a * 1e6:.4f}")
    print(f"idd_controller_ua = {controller_w / vdd * 1e6:.4f}")
    print(f"idd_ua = {total * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
