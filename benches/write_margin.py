#!/usr/bin/env python3
# ==============================================================================
# write_margin.py -- wordline time left after a written cell flips
# ==============================================================================

import math
import os
import sys

# ------------------------------------------------------------------------------
# File written by benches/write_margin.sp
# ------------------------------------------------------------------------------

DATA_FILE = "write_margin.data"
COLUMNS   = ["time", "v(vdd)", "v(clk)", "v(wl0_3)",
             "v(xslice3.xcolumn0.xcell0.q)", "v(xslice3.xcolumn0.xcell0.qb)", "v(pre_b)"]

# data written at each clock edge; the first write only sets the cell
WRITES = [1, 0, 1]
JUDGED = [1, 2]

WORDLINE_HIGH = 0.9
MIN_POINTS    = 10

# A cell that never takes the written value gets this margin, one nanosecond
# short, so that any statistic over the samples fails.
FAIL_PS = -1000.0


class WaveformError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_waveforms(path):
    """Return a dict of column name to list of floats from one wrdata file."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: file is missing")

    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: file is empty")

    header = [name.lower() for name in lines[0]]
    if header != COLUMNS:
        raise WaveformError(f"{path}: columns are {' '.join(lines[0])}, "
                            f"expected {' '.join(COLUMNS)}")

    columns = [[] for _ in COLUMNS]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise WaveformError(f"{path}: line {number} has {len(fields)} columns, "
                                f"expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}: line {number} is not numeric: {' '.join(fields)}")
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}: line {number} is not finite: {' '.join(fields)}")
        for column, value in zip(columns, values):
            column.append(value)

    if len(columns[0]) < MIN_POINTS:
        raise WaveformError(f"{path}: {len(columns[0])} points, at least {MIN_POINTS} needed")
    if any(b <= a for a, b in zip(columns[0], columns[0][1:])):
        raise WaveformError(f"{path}: time column is not ascending")
    return dict(zip(COLUMNS, columns))


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(time, values, level, rising, start, stop):
    """Times in [start, stop) where values pass level in one direction."""
    found = []
    for index in range(1, len(time)):
        t0, t1 = time[index - 1], time[index]
        v0, v1 = values[index - 1], values[index]
        if rising and not (v0 < level <= v1):
            continue
        if not rising and not (v0 > level >= v1):
            continue
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= moment < stop:
            found.append(moment)
    return found


def value_at(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            t0, t1 = time[index - 1], time[index]
            share = (moment - t0) / (t1 - t0)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


# ------------------------------------------------------------------------------
# Margin of one write
# ------------------------------------------------------------------------------

def write_margin(waves, start, stop, data):
    """Margin in ps of one write in [start, stop), or None if the cell held data already.

    The margin ends at the earlier of the last fall of the wordline through
    90 % of the supply and the bitline precharge turning on (pre_b falling
    through 90 % after it has ended the idle precharge), and starts when the
    later of the two inner nodes crossed half supply.
    """
    time = waves["time"]
    supply = waves["v(vdd)"][-1]
    q = waves[COLUMNS[4]]
    qb = waves[COLUMNS[5]]

    held = value_at(time, q, start) > value_at(time, qb, start)
    if held == bool(data):
        return None, "the cell held the data already"

    end = min(stop, time[-1])
    final = value_at(time, q, end) > value_at(time, qb, end)
    if final != bool(data):
        return FAIL_PS, "the cell never flipped"

    half = supply / 2
    q_cross = crossings(time, q, half, bool(data), start, stop)
    qb_cross = crossings(time, qb, half, not data, start, stop)
    if not q_cross or not qb_cross:
        return FAIL_PS, "an inner node never crossed half supply"
    flip = max(q_cross[-1], qb_cross[-1])

    wordline = waves["v(wl0_3)"]
    if value_at(time, wordline, end) > WORDLINE_HIGH * supply:
        raise WaveformError(f"the wordline is still high at {end * 1e9:.3f} ns, "
                            f"so the run ends too early")
    falls = crossings(time, wordline, WORDLINE_HIGH * supply, False, start, stop)
    if not falls:
        return FAIL_PS, "the wordline never reached 90 % of the supply"

    precharge = waves["v(pre_b)"]
    ended = crossings(time, precharge, WORDLINE_HIGH * supply, True, start, stop)
    if not ended:
        raise WaveformError(f"the bitline precharge never ends after the edge at "
                            f"{start * 1e9:.3f} ns")
    restarts = crossings(time, precharge, WORDLINE_HIGH * supply, False, ended[0], stop)
    end = falls[-1]
    cause = f"wordline fell past 90 % at {end * 1e9:.4f} ns"
    if restarts and restarts[0] < end:
        end = restarts[0]
        cause = f"precharge turned on at {end * 1e9:.4f} ns"
    return (end - flip) * 1e12, f"cell flipped at {flip * 1e9:.4f} ns, {cause}"


def margins(waves):
    """Margins in ps of the judged writes, keyed by the data written."""
    time = waves["time"]
    clock_half = waves["v(vdd)"][-1] / 2
    edges = crossings(time, waves["v(clk)"], clock_half, True, time[0], math.inf)
    if len(edges) != len(WRITES):
        raise WaveformError(f"{len(edges)} clock edges, expected {len(WRITES)}")

    bounds = edges + [math.inf]
    results = []
    for cycle in JUDGED:
        margin, note = write_margin(waves, bounds[cycle], bounds[cycle + 1], WRITES[cycle])
        results.append((WRITES[cycle], margin, note))
    if all(margin is None for _, margin, _ in results):
        raise WaveformError("no judged write had to flip the cell")
    return results


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("write_margin.py: SIGNOFF_DIR is not set and no folder was given", file=sys.stderr)
        return 2
    try:
        results = margins(read_waveforms(os.path.join(folder, DATA_FILE)))
    except WaveformError as error:
        print(f"write_margin.py: {error}", file=sys.stderr)
        return 1

    judged = []
    for data, margin, note in results:
        print(f"write {data} over {1 - data}: {note}")
        if margin is not None:
            print(f"margin_{data}_ps = {margin:.2f}")
            judged.append(margin)
    print(f"write_margin_ps = {min(judged):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
