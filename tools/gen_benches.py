#!/usr/bin/env python3
# ==============================================================================
# gen_benches.py -- writes the words and pattern testbench decks
# ==============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import schedule  # noqa: E402

# ------------------------------------------------------------------------------
# Probed nodes, by output vector
# ------------------------------------------------------------------------------
PROBES = {
    "clk":  "clk",
    "q0":   "q0",
    "q1":   "q1",
    "q2":   "q2",
    "q3":   "q3",
    "se0":  "xsram.xslice0.xio.sae",
    "se1":  "xsram.xslice1.xio.sae",
    "se2":  "xsram.xslice2.xio.sae",
    "se3":  "xsram.xslice3.xio.sae",
    "bl0":  "xsram.xslice0.sbl",
    "blb0": "xsram.xslice0.sblb",
    "bl1":  "xsram.xslice1.sbl",
    "blb1": "xsram.xslice1.sblb",
    "bl2":  "xsram.xslice2.sbl",
    "blb2": "xsram.xslice2.sblb",
    "bl3":  "xsram.xslice3.sbl",
    "blb3": "xsram.xslice3.sblb",
}

# Timing nodes of the words and quick benches: the dummy wordline at the
# replica cells, the sense-enable net at the far slice, the bitline
# precharge and the amplifiers' inner nodes.
TIMING_PROBES = {
    "dwl": "xsram.xperiphery.xedge.xreplica.dwl__label0xt8",
    "sef": "xsram.se_far",
    "pre": "xsram.pre_b",
}
for bit in range(schedule.BITS):
    TIMING_PROBES[f"sa{bit}"] = f"xsram.xslice{bit}.xio.xsense.sa"
    TIMING_PROBES[f"sb{bit}"] = f"xsram.xslice{bit}.xio.xsense.sb"

# both lines of every column, for the level at the end of precharge
COLUMN_PROBES = {f"{line}{bit}_{group}": f"xsram.xslice{bit}.{line}{group}"
                 for bit in range(schedule.BITS) for group in range(4)
                 for line in ("bl", "blb")}

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------
MACRO_INCLUDE = "macro/poise_sram.sp"
BUFFER        = "sky130_fd_sc_hd__buf_2"
FLOP          = "sky130_fd_sc_hd__dfxtp_1"
EDGE_NS       = 0.1
SUPPLY_RAMP   = "2n"
LOAD          = "10f"
MAX_STEP      = "100p"
TRIM          = {"trim1": 0, "trim0": 1}
LINE_WIDTH    = 88
WORDLINE_ENDS = (0, 3)
RELTOL        = "3e-4"

MACRO_PORTS = ("clk", "cen", "wen", "a5", "a4", "a3", "a2", "a1", "a0",
               "d3", "d2", "d1", "d0", "trim1", "trim0",
               "q3", "q2", "q1", "q0", "vdd", "0")

TITLES = {
    "words":      "poise_sram words testbench",
    "quick":      "poise_sram quick read and write testbench",
    "pattern":    "poise_sram checkerboard pattern testbench",
    "interleave": "poise_sram interleave testbench",
}

# Pattern levels as a function of quarter, keyed by the level in quarters 0..3.
# The half bit is quarter mod 2 and the inversion bit is floor(quarter/2).
HALF = "(quarter-2*floor(quarter/2))"
INVERT = "floor(quarter/2)"
QUARTER_LEVELS = {
    (0, 0, 0, 0): "0",
    (1, 1, 1, 1): "{vdd}",
    (0, 1, 0, 1): "{vdd*%s}" % HALF,
    (1, 0, 1, 0): "{vdd*(1-%s)}" % HALF,
    (0, 0, 1, 1): "{vdd*%s}" % INVERT,
    (1, 1, 0, 0): "{vdd*(1-%s)}" % INVERT,
}


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------
def ns(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text == "0" else text + "n"


def rule(title):
    line = "* " + "-" * 78
    return [line, f"* {title}", line]


def wrap(head, items, separator=" "):
    lines = []
    line = head
    for item in items:
        if line != "+" and len(line) + len(separator) + len(item) > LINE_WIDTH:
            lines.append(line)
            line = "+"
        line += (" " if line == "+" else separator) + item
    return lines + [line]


def pwl(name, node, points):
    pairs = [f"{ns(time)} {level}" for time, level in points]
    single = f"{name} {node} 0 pwl({' '.join(pairs)})"
    if len(single) <= LINE_WIDTH:
        return [single]
    return [f"{name} {node} 0 pwl("] + wrap("+", pairs, "  ") + ["+ )"]


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
def level_keys(schedules, pin):
    # One key per cycle, plus the level held before cycle 0.
    sequences = []
    for bench in schedules:
        cycles = (bench.before,) + bench.cycles
        sequences.append([cycle.levels()[pin] for cycle in cycles])
    return list(zip(*sequences))


def level_text(key):
    if len(key) == 1:
        return "{vdd}" if key[0] else "0"
    try:
        return QUARTER_LEVELS[key]
    except KeyError:
        raise ValueError(f"no quarter expression gives the levels {key}") from None


def input_points(keys, period):
    points = [(0.0, level_text(keys[0]))]
    for cycle, (previous, current) in enumerate(zip(keys, keys[1:])):
        if current == previous:
            continue
        change = schedule.FIRST_EDGE_NS + (cycle - 1) * period + schedule.INPUT_DELAY_NS
        points.append((change, level_text(previous)))
        points.append((change + EDGE_NS, level_text(current)))
    return points


def clock_points(count, period):
    points = [(0.0, "0")]
    for cycle in range(count + 1):
        rise = schedule.FIRST_EDGE_NS + cycle * period
        fall = rise + period / 2
        points += [(rise, "0"), (rise + EDGE_NS, "{vdd}"),
                   (fall, "{vdd}"), (fall + EDGE_NS, "0")]
    return points


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck(name, schedules, period, cycles=None):
    if cycles is not None:
        schedules = [schedule.Schedule(bench.name, bench.cycles[:cycles], bench.before)
                     for bench in schedules]
    count = len(schedules[0].cycles)
    if any(len(bench.cycles) != count for bench in schedules):
        raise ValueError("quarters differ in cycle count")
    if list(PROBES) != list(schedule.VECTORS[1:]):
        raise ValueError("probes do not match the output vectors")
    if (list(TIMING_PROBES) != list(schedule.TIMING_VECTORS[1:])
            or list(COLUMN_PROBES) != list(schedule.COLUMN_VECTORS[1:])):
        raise ValueError("timing or column probes do not match their vectors")
    stop = schedule.FIRST_EDGE_NS + (count + 1) * period
    data_file = schedule.DATA_FILE[name]

    lines = [TITLES[name]]
    lines += ["* " + "=" * 78,
              f"* {name}.sp -- generated by tools/gen_benches.py, do not edit by hand",
              "* " + "=" * 78,
              ""]
    if name == "pattern":
        lines += ["* Quarter under test, 0 to 3", ".param quarter=0", ""]
    lines += [f".include {MACRO_INCLUDE}", ""]

    lines += rule("Supplies")
    lines += [f"vdd  vdd  0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})",
              f"vdrv vdrv 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})",
              ""]

    lines += rule("Macro")
    lines += [f"xsram {' '.join(MACRO_PORTS)} poise_sram", ""]

    lines += rule("Clock")
    lines += pwl("vclk", "clk_src", clock_points(count, period))
    lines += [f"xbufclk clk_src 0 0 vdrv vdrv clk {BUFFER}", ""]

    lines += rule("Inputs")
    for pin in schedule.INPUT_PINS:
        keys = level_keys(schedules, pin)
        lines += pwl(f"v{pin}", f"{pin}_src", input_points(keys, period))
        lines += [f"xbuf{pin} {pin}_src 0 0 vdrv vdrv {pin} {BUFFER}", ""]

    lines += ["* Trim code 1"]
    for pin, level in TRIM.items():
        lines += pwl(f"v{pin}", f"{pin}_src", [(0.0, level_text((level,)))])
        lines += [f"xbuf{pin} {pin}_src 0 0 vdrv vdrv {pin} {BUFFER}"]
    lines += [""]

    lines += rule("Read data loads")
    for bit in range(schedule.BITS):
        lines += [f"xldq{bit} clk q{bit} 0 0 vdrv vdrv ldq{bit} {FLOP}",
                  f"cq{bit} q{bit} 0 {LOAD}"]
    lines += [""]

    lines += rule("Analysis")
    saved = [f"v({node})" for node in PROBES.values()]
    if name in ("words", "quick", "interleave"):
        saved += [f"v(xsram.wl{row}_{end})" for end in WORDLINE_ENDS
                  for row in range(schedule.ROWS)]
        saved += [f"v({node})" for node in TIMING_PROBES.values()]
        saved += [f"v({node})" for node in COLUMN_PROBES.values()]
    lines += wrap(".save", saved) + [""]
    # Sense-enable moved by up to 35 ps from read to read at the default
    # tolerance, which is 350 mV of bitline. With the drawn periphery the
    # pattern deck read every word of quarter 1 wrong at the default tolerance
    # and every word right at this one. Device bypass took a fifth off the
    # words run at tt and moved no figure by more than 1.3 %.
    lines += [f".option reltol={RELTOL} bypass=1", ""]
    lines += [".control",
              "set num_threads=1",
              f"tran {MAX_STEP} {ns(stop)} 0 {MAX_STEP}",
              "set wr_singlescale",
              "set wr_vecnames"]
    # Quote the node names because the control language reads < and > as
    # redirections.
    for vector, node in PROBES.items():
        if vector != node:
            lines.append(f'let {vector} = v("{node}")')
    lines += [f"wrdata {data_file} {' '.join(schedule.VECTORS)}"]
    if name in ("words", "quick", "interleave"):
        # highest wordline at the near and far slice, for the level at sense-enable
        for end in WORDLINE_ENDS:
            vector = f"wl{end}"
            lines.append(f'let {vector} = v("xsram.wl0_{end}")')
            for row in range(1, schedule.ROWS):
                node = f'v("xsram.wl{row}_{end}")'
                lines.append(f"let {vector} = {vector} + ({node} - {vector}) * ({node} gt {vector})")
        lines.append(f"wrdata {schedule.WORDLINE_FILE} {' '.join(schedule.WORDLINE_VECTORS)}")
        for probes, data_file, vectors in (
                (TIMING_PROBES, schedule.TIMING_FILE, schedule.TIMING_VECTORS),
                (COLUMN_PROBES, schedule.COLUMN_FILE, schedule.COLUMN_VECTORS)):
            for vector, node in probes.items():
                lines.append(f'let {vector} = v("{node}")')
            lines.append(f"wrdata {data_file} {' '.join(vectors)}")
    lines += [".endc",
              "",
              ".end"]
    return "\n".join(lines) + "\n"


def words_deck(period=schedule.PERIOD_NS["words"], cycles=None):
    return deck("words", [schedule.words_schedule()], period, cycles)


def quick_deck(period=schedule.PERIOD_NS["quick"], cycles=None):
    return deck("quick", [schedule.quick_schedule()], period, cycles)


def interleave_deck(period=schedule.PERIOD_NS["interleave"], cycles=None):
    return deck("interleave", [schedule.interleave_schedule()], period, cycles)


def pattern_deck(period=schedule.PERIOD_NS["pattern"], cycles=None):
    quarters = [schedule.pattern_schedule(quarter) for quarter in range(4)]
    return deck("pattern", quarters, period, cycles)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the memory testbench decks.")
    parser.add_argument("--out", type=Path, default=ROOT / "benches",
                        help="folder for the words, quick, pattern and interleave decks")
    parser.add_argument("--words-period", type=float, default=schedule.PERIOD_NS["words"],
                        help="clock period of the words bench, ns")
    parser.add_argument("--pattern-period", type=float, default=schedule.PERIOD_NS["pattern"],
                        help="clock period of the pattern bench, ns")
    parser.add_argument("--cycles", type=int,
                        help="keep only the first N cycles, for deck checks")
    args = parser.parse_args(argv)

    args.out.mkdir(parents=True, exist_ok=True)
    decks = {"words": words_deck(args.words_period, args.cycles),
             "quick": quick_deck(args.words_period, args.cycles),
             "pattern": pattern_deck(args.pattern_period, args.cycles),
             "interleave": interleave_deck(args.words_period, args.cycles)}
    for name, text in decks.items():
        path = args.out / f"{name}.sp"
        path.write_text(text)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
