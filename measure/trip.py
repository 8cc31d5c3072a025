"""Trip points of a hysteretic comparator from a slow up-and-down input ramp."""

import os
import sys

import numpy as np

WAVEFORM = "trip.txt"


class TripError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise TripError(f"no waveform file at {path}")
    if os.path.getsize(path) == 0:
        raise TripError(f"empty waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TripError(f"unreadable waveform file {path}: {error}") from error
    if data.size == 0 or data.shape[0] < 3:
        raise TripError(f"empty waveform file {path}")
    if data.shape[1] < 6:
        raise TripError(f"waveform file {path} has {data.shape[1]} columns, expected 6")
    if not np.all(np.isfinite(data)):
        raise TripError(f"waveform file {path} holds non-numeric values")
    # wrdata writes a time column before every vector
    return data[:, 1], data[:, 3], data[:, 5]


def crossings(inp, outp, level):
    """Input voltage at each crossing of level by outp, with +1 for a rising output."""
    above = outp > level
    found = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        share = (level - outp[k]) / (outp[k + 1] - outp[k])
        found.append((inp[k] + share * (inp[k + 1] - inp[k]), 1 if above[k + 1] else -1, k))
    return found


def trip_points(inp, outp, level):
    # split at the top of the ramp, because kickback through the gate makes the input dip as the output flips
    peak = int(np.argmax(inp))
    found = crossings(inp, outp, level)
    if not found:
        raise TripError("the output never crosses mid-rail")
    up = next((value for value, edge, k in found if edge > 0 and k < peak), None)
    down = next((value for value, edge, k in found if edge < 0 and k >= peak), None)
    if up is None:
        raise TripError("no trip on the rising input ramp")
    if down is None:
        raise TripError("no trip on the falling input ramp")
    return up, down


def measure(path, vdd=None):
    inp, outp, inn = load(path)
    level = (vdd if vdd is not None else float(np.max(outp))) / 2
    up, down = trip_points(inp, outp, level)
    reference = float(np.median(inn))
    return {
        "offset_mv": 1e3 * ((up + down) / 2 - reference),
        "hysteresis_mv": 1e3 * (up - down),
        "trip_up_mv": 1e3 * up,
        "trip_dn_mv": 1e3 * down,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = os.environ.get("SIGNOFF_VDD")
    try:
        result = measure(os.path.join(folder, WAVEFORM), float(vdd) if vdd else None)
    except TripError as error:
        print(f"trip: {error}", file=sys.stderr)
        return 1
    for name in ("offset_mv", "hysteresis_mv", "trip_up_mv", "trip_dn_mv"):
        print(f"{name} = {result[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
