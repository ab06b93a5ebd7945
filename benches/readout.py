#!/usr/bin/env python3
# ==============================================================================
# readout.py -- figures from the memory bench waveforms
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import schedule  # noqa: E402

SAMPLE_BEFORE_EDGE_NS = 0.1
EDGE_GUARD_NS         = 0.5
EDGE_SPREAD           = 0.05


class ReadoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------
def expected_header(vectors=schedule.VECTORS):
    # wr_singlescale writes the scale as an extra first column.
    return ["time"] + list(vectors)


def load_waveforms(path, vectors=schedule.VECTORS):
    path = Path(path)
    if not path.is_file():
        raise ReadoutError(f"{path}: waveform file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReadoutError(f"{path}: cannot read ({error})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise ReadoutError(f"{path}: file is empty")
    header = lines[0][1].split()
    expected = expected_header(vectors)
    if header != expected:
        missing = [name for name in expected if name not in header]
        detail = f"missing {', '.join(missing)}" if missing else f"found {' '.join(header)}"
        raise ReadoutError(f"{path}: header is not '{' '.join(expected)}', {detail}")
    if len(lines) < 3:
        raise ReadoutError(f"{path}: fewer than two data rows")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise ReadoutError(
                f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ReadoutError(f"{path}: line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ReadoutError(f"{path}: data contain nan or inf")

    time = data[:, 0]
    if not np.array_equal(time, data[:, 1]):
        raise ReadoutError(f"{path}: the two time columns differ")
    if np.any(np.diff(time) < 0):
        row = int(np.argmax(np.diff(time) < 0)) + 2
        raise ReadoutError(f"{path}: time decreases at line {lines[row][0]}")
    if time[-1] <= time[0]:
        raise ReadoutError(f"{path}: time does not advance")

    waves = {name: data[:, column + 1] for column, name in enumerate(vectors)}
    waves["time"] = time * 1e9
    return waves


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
def crossings(time, values, level, rising=True):
    above = values >= level if rising else values <= level
    index = np.flatnonzero(~above[:-1] & above[1:]) + 1
    before, after = values[index - 1], values[index]
    fraction = (level - before) / (after - before)
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def first_crossing(time, values, level, start, stop, rising=True):
    found = crossings(time, values, level, rising)
    found = found[(found > start) & (found < stop)]
    return float(found[0]) if found.size else None


# ------------------------------------------------------------------------------
# Clock and sampling
# ------------------------------------------------------------------------------
def clock_edges(waves, count, level):
    time = waves["time"]
    edges = crossings(time, waves["clk"], level)
    # Ignore whatever the supply ramp does to clk before the first edge.
    edges = edges[edges > schedule.FIRST_EDGE_NS - EDGE_GUARD_NS]
    if edges.size < count:
        raise ReadoutError(
            f"run shorter than the schedule: {edges.size} clock edges, {count} cycles")
    if count < 2:
        raise ReadoutError("the schedule needs at least two cycles to set the period")

    cycle_edges = edges[:count]
    period = (cycle_edges[-1] - cycle_edges[0]) / (count - 1)
    spacing = np.diff(cycle_edges)
    if np.any(np.abs(spacing - period) > EDGE_SPREAD * period):
        raise ReadoutError("clock edges are not evenly spaced")
    if cycle_edges[0] - schedule.FIRST_EDGE_NS > period / 2:
        raise ReadoutError(f"first clock edge at {cycle_edges[0]:.3f} ns is late")

    following = np.append(cycle_edges[1:], cycle_edges[-1] + period)
    if edges.size > count:
        following[-1] = edges[count]

    last_sample = cycle_edges[-1] + period - SAMPLE_BEFORE_EDGE_NS
    if time[-1] < last_sample:
        raise ReadoutError(
            f"run shorter than the schedule: ends at {time[-1]:.3f} ns, "
            f"last sample at {last_sample:.3f} ns")
    return cycle_edges, following, period


def sample_words(waves, times, level):
    words = np.zeros(len(times), dtype=int)
    for bit in range(schedule.BITS):
        high = np.interp(times, waves["time"], waves[f"q{bit}"]) > level
        words |= high.astype(int) << bit
    return [int(word) for word in words]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def count_errors(cycles, words):
    errors = 0
    last_read = None
    for cycle, word in zip(cycles, words, strict=True):
        if cycle.kind == "read":
            errors += bin(word ^ cycle.expect).count("1")
            last_read = word
        elif last_read is not None:
            errors += bin(word ^ last_read).count("1")
    return errors


def timed_reads(cycles):
    timed = []
    previous = None
    for index, cycle in enumerate(cycles):
        if cycle.kind != "read":
            continue
        if previous is not None and cycle.expect ^ previous == schedule.WORD_MASK:
            timed.append(index)
        previous = cycle.expect
    return timed


def access_times(cycles, waves, edges, following, level):
    times = {}
    for index in timed_reads(cycles):
        expect = cycles[index].expect
        latest = None
        for bit in range(schedule.BITS):
            rising = bool(expect >> bit & 1)
            crossing = first_crossing(waves["time"], waves[f"q{bit}"], level,
                                      edges[index], following[index], rising)
            if crossing is None:
                direction = "rise" if rising else "fall"
                raise ReadoutError(
                    f"cycle {index}: q{bit} does not {direction} through {level:.3f} V "
                    f"between the clock edges at {edges[index]:.3f} and "
                    f"{following[index]:.3f} ns")
            latest = crossing if latest is None else max(latest, crossing)
        times[index] = latest - edges[index]
    if not times:
        raise ReadoutError("the schedule has no timed read")
    return times


def sense_margins(cycles, waves, edges, following, level):
    return differential_at_sense(cycles, waves, waves, "bl", "blb", edges, following, level)


def wordline_levels(cycles, waves, wordlines, edges, following, level):
    """Highest wordline at the near (slice 0) and far (slice 3) end when that
    slice's sense-enable crosses level, for every read."""
    levels = {}
    for index, cycle in enumerate(cycles):
        if cycle.kind != "read":
            continue
        for end, sense in ((0, "se0"), (3, f"se{schedule.BITS - 1}")):
            instant = sense_instant(waves, sense, level, index, edges, following)
            levels[(index, end)] = float(np.interp(instant, wordlines["time"],
                                                   wordlines[f"wl{end}"]))
    if not levels:
        raise ReadoutError("the schedule has no read")
    return levels


def rise_time(time, values, low, high, start, stop):
    """Time from the first rise through low to the next rise through high."""
    begin = first_crossing(time, values, low, start, stop)
    if begin is None:
        return None
    end = first_crossing(time, values, high, begin, stop)
    return None if end is None else end - begin


def load_ratios(cycles, timing, wordlines, edges, following, vdd):
    """10 to 90 % rise of the dummy wordline at the replica cells and of the
    sense-enable net at the far slice, each over the selected wordline's at
    the far slice, for every read."""
    low, high = 0.1 * vdd, 0.9 * vdd
    ratios = {}
    for index, cycle in enumerate(cycles):
        if cycle.kind != "read":
            continue
        window = (edges[index], following[index])
        rises = {}
        for name, source, vector in (("wordline", wordlines, "wl3"),
                                     ("dummy wordline", timing, "dwl"),
                                     ("sense-enable", timing, "sef")):
            rise = rise_time(source["time"], source[vector], low, high, *window)
            if rise is None or rise <= 0:
                raise ReadoutError(
                    f"cycle {index}: the {name} ({vector}) does not rise from 10 to 90 % "
                    f"between the clock edges at {window[0]:.3f} and {window[1]:.3f} ns")
            rises[vector] = rise
        ratios[index] = (rises["dwl"] / rises["wl3"], rises["sef"] / rises["wl3"])
    if not ratios:
        raise ReadoutError("the schedule has no read")
    return ratios


def farthest_from_one(ratios):
    """The ratio that lies farthest from 1 on a log scale."""
    ratios = list(ratios)
    if not ratios:
        raise ReadoutError("no ratio to judge")
    return max(ratios, key=lambda ratio: abs(np.log(ratio)))


def sense_instant(waves, sense, level, index, edges, following):
    instant = first_crossing(waves["time"], waves[sense], level, edges[index], following[index])
    if instant is None:
        raise ReadoutError(
            f"cycle {index}: {sense} does not rise through {level:.3f} V between "
            f"the clock edges at {edges[index]:.3f} and {following[index]:.3f} ns")
    return instant


def differential_at_sense(cycles, sense_waves, pair_waves, true_name, complement_name,
                          edges, following, level):
    """Pair differential toward the expected bit when each bit's sense-enable
    crosses level, for every read and bit."""
    margins = {}
    for index, cycle in enumerate(cycles):
        if cycle.kind != "read":
            continue
        for bit in range(schedule.BITS):
            instant = sense_instant(sense_waves, f"se{bit}", level, index, edges, following)
            true = np.interp(instant, pair_waves["time"], pair_waves[f"{true_name}{bit}"])
            complement = np.interp(instant, pair_waves["time"],
                                   pair_waves[f"{complement_name}{bit}"])
            difference = true - complement
            if not cycle.expect >> bit & 1:
                difference = -difference
            margins[(index, bit)] = float(difference)
    if not margins:
        raise ReadoutError("the schedule has no read")
    return margins


def precharge_levels(cycles, timing, columns, edges, following, level):
    """Lowest line of the selected column pairs when precharge ends (pre_b
    rising through level) at the start of every read."""
    levels = {}
    for index, cycle in enumerate(cycles):
        if cycle.kind != "read":
            continue
        instant = first_crossing(timing["time"], timing["pre"], level,
                                 edges[index] - 0.5, following[index])
        if instant is None:
            raise ReadoutError(
                f"cycle {index}: precharge (pre) does not end between the clock edges "
                f"at {edges[index]:.3f} and {following[index]:.3f} ns")
        lines = [f"{line}{bit}_{cycle.group}" for bit in range(schedule.BITS)
                 for line in ("bl", "blb")]
        levels[index] = min(float(np.interp(instant, columns["time"], columns[name]))
                            for name in lines)
    if not levels:
        raise ReadoutError("the schedule has no read")
    return levels


def wordline_falls(cycles, waves, wordlines, edges, following, level):
    """Sense-enable at the far slice rising through level and the selected
    wordline at the far slice falling through it, from the clock edge, for
    every read."""
    bit = schedule.BITS - 1
    instants = {}
    for index, cycle in enumerate(cycles):
        if cycle.kind != "read":
            continue
        window = (edges[index], following[index])
        sense = first_crossing(waves["time"], waves[f"se{bit}"], level, *window)
        rise = first_crossing(wordlines["time"], wordlines["wl3"], level, *window)
        fall = None
        if rise is not None:
            fall = first_crossing(wordlines["time"], wordlines["wl3"], level,
                                  rise, window[1], rising=False)
        if sense is None or fall is None:
            missing = f"se{bit} does not rise" if sense is None else "wl3 does not fall"
            raise ReadoutError(
                f"cycle {index}: {missing} through {level:.3f} V between the clock "
                f"edges at {window[0]:.3f} and {window[1]:.3f} ns")
        instants[index] = (sense - edges[index], fall - edges[index])
    if not instants:
        raise ReadoutError("the schedule has no read")
    return instants


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def environment_number(name):
    text = os.environ.get(name)
    if text is None or not text.strip():
        raise ReadoutError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise ReadoutError(f"{name} is not a number: {text!r}") from None
    if not np.isfinite(value):
        raise ReadoutError(f"{name} is not a number: {text!r}")
    return value


def figures(bench, quarter, waves, vdd, wordlines=None, timing=None, columns=None):
    plan = schedule.build(bench, quarter)
    cycles = plan.cycles
    level = vdd / 2

    edges, following, period = clock_edges(waves, len(cycles), level)
    words = sample_words(waves, edges + period - SAMPLE_BEFORE_EDGE_NS, level)
    results = {"errors": count_errors(cycles, words)}

    if bench == "quick":
        for number, index in enumerate(plan.reads()):
            results[f"read{number}_word"] = words[index]
    if bench in ("words", "quick"):
        access = access_times(cycles, waves, edges, following, level)
        margins = sense_margins(cycles, waves, edges, following, level)
        results["t_access_ns"] = max(access.values())
        results["dv_sense_mv"] = min(margins.values()) * 1e3
        results["dv_largest_read_mv"] = max(margins.values()) * 1e3
        if wordlines is None:
            raise ReadoutError("the words bench needs its wordline waveforms")
        levels = wordline_levels(cycles, waves, wordlines, edges, following, level)
        results["wl_at_se_pct"] = 100 * min(levels.values()) / vdd
        if timing is None or columns is None:
            raise ReadoutError("the words bench needs its timing and column waveforms")

        ratios = load_ratios(cycles, timing, wordlines, edges, following, vdd)
        results["load_match_dwl"] = farthest_from_one(dwl for dwl, _ in ratios.values())
        results["load_match_se"] = farthest_from_one(se for _, se in ratios.values())

        latch = differential_at_sense(cycles, waves, timing, "sa", "sb",
                                      edges, following, level)
        results["dv_latch_mv"] = min(latch.values()) * 1e3

        precharge = precharge_levels(cycles, timing, columns, edges, following, level)
        results["precharge_level_pct"] = 100 * min(precharge.values()) / vdd

        falls = wordline_falls(cycles, waves, wordlines, edges, following, level)
        latest = max(falls, key=lambda index: falls[index][1] - falls[index][0])
        sense, fall = falls[latest]
        results["wl_fall_lag_ps"] = (fall - sense) * 1e3
        results["t_se_far_ns"] = sense
        results["t_wl_fall_ns"] = fall
    if bench == "interleave":
        # No access time here. A read that fails to move q would void the
        # run, and with it the error count that this bench is for.
        if timing is None:
            raise ReadoutError("the interleave bench needs its timing waveforms")
        margins = sense_margins(cycles, waves, edges, following, level)
        latch = differential_at_sense(cycles, waves, timing, "sa", "sb",
                                      edges, following, level)
        results["dv_sense_mv"] = min(margins.values()) * 1e3
        results["dv_latch_mv"] = min(latch.values()) * 1e3
    return results


def report(results):
    lines = []
    for name, value in results.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 1 or argv[0] not in schedule.DATA_FILE:
            raise ReadoutError("usage: readout.py words|pattern|quick|interleave")
        bench = argv[0]
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ReadoutError("SIGNOFF_DIR is not set")
        vdd = environment_number("SIGNOFF_VDD")
        if vdd <= 0:
            raise ReadoutError(f"SIGNOFF_VDD must be positive, not {vdd}")
        quarter = 0
        if bench == "pattern":
            value = environment_number("SIGNOFF_QUARTER")
            if value not in range(4):
                raise ReadoutError(f"SIGNOFF_QUARTER must be 0, 1, 2 or 3, not {value:g}")
            quarter = int(value)

        waves = load_waveforms(Path(folder) / schedule.DATA_FILE[bench])
        wordlines = timing = columns = None
        if bench in ("words", "quick"):
            wordlines = load_waveforms(Path(folder) / schedule.WORDLINE_FILE,
                                       schedule.WORDLINE_VECTORS)
            timing = load_waveforms(Path(folder) / schedule.TIMING_FILE,
                                    schedule.TIMING_VECTORS)
            columns = load_waveforms(Path(folder) / schedule.COLUMN_FILE,
                                     schedule.COLUMN_VECTORS)
        if bench == "interleave":
            timing = load_waveforms(Path(folder) / schedule.TIMING_FILE,
                                    schedule.TIMING_VECTORS)
        results = figures(bench, quarter, waves, vdd, wordlines, timing, columns)
    except ReadoutError as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1
    print(report(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
