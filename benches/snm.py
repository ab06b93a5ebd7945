#!/usr/bin/env python3
# ==============================================================================
# snm.py -- read static noise margin from butterfly curves
# ==============================================================================

import bisect
import math
import os
import sys

# ------------------------------------------------------------------------------
# Files written by benches/snm.sp
# ------------------------------------------------------------------------------

FORCE_Q_FILE   = "snm_force_q.txt"     # q swept, v(x1.qb) recorded
FORCE_QB_FILE  = "snm_force_qb.txt"    # qb swept, v(x1.q) recorded
FORCE_Q_PROBE  = "v(x1.qb)"
FORCE_QB_PROBE = "v(x1.q)"

MIN_POINTS = 5

# A lobe under 1 mV is taken as no lobe. A cell that holds one state only
# still leaves a sliver of the other sign next to its single crossing.
MIN_LOBE_V = 1e-3


class CurveError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_curve(path, probe):
    """Return (sweep, response) lists from one wrdata file."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: file is missing")

    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise CurveError(f"{path}: file is empty")

    header = [name.lower() for name in lines[0]]
    if len(header) != 2 or header[1] != probe:
        raise CurveError(f"{path}: columns are {' '.join(lines[0])}, "
                         f"expected the sweep and {probe}")

    sweep, response = [], []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2:
            raise CurveError(f"{path}: line {number} has {len(fields)} columns, expected 2")
        try:
            x, y = float(fields[0]), float(fields[1])
        except ValueError:
            raise CurveError(f"{path}: line {number} is not numeric: {' '.join(fields)}")
        if not (math.isfinite(x) and math.isfinite(y)):
            raise CurveError(f"{path}: line {number} is not finite: {' '.join(fields)}")
        sweep.append(x)
        response.append(y)

    if len(sweep) < MIN_POINTS:
        raise CurveError(f"{path}: {len(sweep)} points, at least {MIN_POINTS} needed")
    if any(b < a for a, b in zip(sweep, sweep[1:])):
        raise CurveError(f"{path}: sweep column is not ascending")
    return sweep, response


# ------------------------------------------------------------------------------
# Butterfly
# ------------------------------------------------------------------------------

def rotate(points, name):
    """Turn (q, qb) points by 45 degrees and sort them along the diagonal."""
    rotated = sorted(((q - qb) / math.sqrt(2), (q + qb) / math.sqrt(2))
                     for q, qb in points)
    across = [u for u, _ in rotated]
    if any(b <= a for a, b in zip(across, across[1:])):
        raise CurveError(f"{name}: curve is not a falling transfer curve")
    return across, [v for _, v in rotated]


def interpolate(across, along, u):
    index = bisect.bisect_left(across, u)
    if index < len(across) and across[index] == u:
        return along[index]
    low, high = index - 1, index
    share = (u - across[low]) / (across[high] - across[low])
    return along[low] + share * (along[high] - along[low])


def lobes(force_q, force_qb):
    """Largest square sides (V) of the q-low and q-high lobes.

    force_q is (q, qb) with q forced, force_qb is (qb, q) with qb forced.
    """
    curve_a = rotate(zip(*force_q), FORCE_Q_FILE)
    curve_b = rotate(((q, qb) for qb, q in zip(*force_qb)), FORCE_QB_FILE)

    # common span of the diagonal
    start = max(curve_a[0][0], curve_b[0][0])
    stop = min(curve_a[0][-1], curve_b[0][-1])
    if start >= stop:
        raise CurveError("no valid SNM: the two curves do not overlap")

    # gap along the diagonal at every corner of either curve
    # Both curves are straight between their points, so the widest gap lies
    # on one of these corners.
    grid = sorted({start, stop} |
                  {u for u in curve_a[0] + curve_b[0] if start <= u <= stop})
    gaps = [interpolate(*curve_a, u) - interpolate(*curve_b, u) for u in grid]

    # diagonal of the square to its side
    q_low = max(max(gaps), 0.0) / math.sqrt(2)
    q_high = max(-min(gaps), 0.0) / math.sqrt(2)
    return q_low, q_high


def read_snm(folder):
    force_q = read_curve(os.path.join(folder, FORCE_Q_FILE), FORCE_Q_PROBE)
    force_qb = read_curve(os.path.join(folder, FORCE_QB_FILE), FORCE_QB_PROBE)
    q_low, q_high = lobes(force_q, force_qb)
    if min(q_low, q_high) < MIN_LOBE_V:
        raise CurveError(f"no valid SNM: the curves form one lobe (q low {q_low * 1e3:.1f} mV, "
                         f"q high {q_high * 1e3:.1f} mV), so the cell holds one state only")
    return min(q_low, q_high)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm.py: SIGNOFF_DIR is not set and no folder was given", file=sys.stderr)
        return 2
    try:
        snm = read_snm(folder)
    except CurveError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {snm * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
