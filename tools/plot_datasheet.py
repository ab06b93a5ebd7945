#!/usr/bin/env python3
# ==============================================================================
# plot_datasheet.py -- datasheet plots from a sign-off run
# ==============================================================================
"""Write the datasheet plots of one run of `signoff run signoff/sram.toml`.

    python3 tools/plot_datasheet.py [RUN_FOLDER [OUTPUT_FOLDER]] [--only NAME]

RUN_FOLDER defaults to build/signoff/sram and OUTPUT_FOLDER to doc/plots.
NAME is trim_codes, model_vs_transistors, offset_histogram or snm_butterfly,
and --only can be given more than once. Without it every plot is written.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import snm  # noqa: E402

# ------------------------------------------------------------------------------
# Run layout and plot settings
# ------------------------------------------------------------------------------

CORNERS     = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")
CODES       = range(4)
MODEL_BAND  = 0.15
FIGURE_SIZE = (6.4, 4.0)
DPI         = 100

SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<number>\d+)$")
READ_KEYS     = ("read", "slice", "measured_mv", "model_mv", "error_pct")
COLOURS       = {corner: plt.get_cmap("tab10")(index) for index, corner in enumerate(CORNERS)}


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figure lines
# ------------------------------------------------------------------------------

def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: cannot parse '{text.strip()}' as a number")
    if not math.isfinite(value):
        raise PlotError(f"{where}: value '{text.strip()}' is not finite")
    return value


def read_figure(path, name):
    """Value of the `name = number` line of a log, the last one if repeated."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: file is missing")

    value = None
    with path.open(encoding="utf-8", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            key, sign, text = line.partition("=")
            if sign and key.strip() == name:
                value = parse_number(text, f"{path}:{number}: {name}")
    if value is None:
        raise PlotError(f"{path}: no '{name} = ...' line")
    return value


def lowest_sample(samples):
    """The (label, value) pair with the smallest value."""
    samples = list(samples)
    if not samples:
        raise PlotError("no samples to pick the lowest from")
    return min(samples, key=lambda sample: sample[1])


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def corner_order(corner):
    return (CORNERS.index(corner), "") if corner in CORNERS else (len(CORNERS), corner)


def bench_folder(run, bench):
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: bench folder is missing")
    return folder


def corner_folders(run, bench):
    """Plain corner folders of a bench, every sign-off corner required."""
    folder = bench_folder(run, bench)
    found = {entry.name: entry for entry in folder.iterdir()
             if entry.is_dir() and not SAMPLE_FOLDER.match(entry.name)}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotError(f"{folder}: no folder for corner {', '.join(missing)}")
    return {corner: found[corner] for corner in sorted(found, key=corner_order)}


def sample_folders(run, bench):
    """Mismatch sample folders of a bench as {corner: [(number, folder)]}."""
    folder = bench_folder(run, bench)
    samples = {}
    for entry in folder.iterdir():
        match = SAMPLE_FOLDER.match(entry.name)
        if entry.is_dir() and match:
            samples.setdefault(match["corner"], []).append((int(match["number"]), entry))
    if not samples:
        raise PlotError(f"{folder}: no sample folders")
    return {corner: sorted(samples[corner]) for corner in sorted(samples, key=corner_order)}


def read_model(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: file is missing")
    try:
        record = json.loads(path.read_text(encoding="utf-8"))
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: not valid JSON ({error})")

    reads = record.get("reads") if isinstance(record, dict) else None
    if not isinstance(reads, list) or not reads:
        raise PlotError(f"{path}: no 'reads' records")

    rows = []
    for index, row in enumerate(reads):
        missing = [key for key in READ_KEYS if not isinstance(row, dict) or key not in row]
        if missing:
            raise PlotError(f"{path}: read record {index} lacks {', '.join(missing)}")
        rows.append({key: parse_number(str(row[key]), f"{path}: read record {index} {key}")
                     for key in READ_KEYS})
    return rows


# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------
# Every plot's data is read before anything is drawn, so a bad file leaves
# the output folder as it was.

def load_trim_codes(run):
    delay = {corner: [read_figure(folder / "run.log", f"se_delay_code{code}_ps")
                      for code in CODES]
             for corner, folder in corner_folders(run, "trim").items()}
    dv = {corner: [read_figure(folder / "command.log", f"dv_code{code}_mv")
                   for code in CODES]
          for corner, folder in corner_folders(run, "model").items()}
    return {"delay": delay, "dv": dv}


def load_model_vs_transistors(run):
    return {corner: read_model(folder / "model.json")
            for corner, folder in corner_folders(run, "model").items()}


def load_offset_histogram(run):
    offsets = {}
    for corner, samples in sample_folders(run, "offset").items():
        if len(samples) < 2:
            raise PlotError(f"offset at {corner}: {len(samples)} sample, "
                            "a sigma needs at least 2")
        offsets[corner] = [read_figure(folder / "run.log", "offset_mv")
                           for _, folder in samples]
    return offsets


def load_snm_butterfly(run):
    results = [((corner, number, folder), read_figure(folder / "post.log", "read_snm_mv"))
               for corner, samples in sample_folders(run, "snm").items()
               for number, folder in samples]
    (corner, number, folder), value = lowest_sample(results)
    try:
        force_q = snm.read_curve(str(folder / snm.FORCE_Q_FILE), snm.FORCE_Q_PROBE)
        force_qb = snm.read_curve(str(folder / snm.FORCE_QB_FILE), snm.FORCE_QB_PROBE)
    except snm.CurveError as error:
        raise PlotError(str(error))
    return {"corner": corner, "sample": number, "snm_mv": value, "count": len(results),
            "force_q": force_q, "force_qb": force_qb}


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def corner_colour(corner):
    if corner not in COLOURS:
        COLOURS[corner] = plt.get_cmap("tab10")(len(COLOURS) % 10)
    return COLOURS[corner]


def footer(figure, label):
    figure.text(0.01, 0.01, label, fontsize=7, color="0.4")


def draw_trim_codes(figure, data):
    delay_axes, dv_axes = figure.subplots(1, 2)

    for corner, values in data["delay"].items():
        delay_axes.plot(CODES, values, marker="o", color=corner_colour(corner), label=corner)
    delay_axes.set_title("SE delay, transistors (trim bench)", fontsize=9)
    delay_axes.set_ylabel("clock to sense-enable (ps)")

    for corner, values in data["dv"].items():
        dv_axes.plot(CODES, values, marker="s", color=corner_colour(corner), label=corner)
    dv_axes.set_title("dV at SE, model (model bench)", fontsize=9)
    dv_axes.set_ylabel("smallest bitline differential (mV)")

    for axes in (delay_axes, dv_axes):
        axes.set_xlabel("trim code")
        axes.set_xticks(list(CODES))
        axes.grid(alpha=0.3)
    delay_axes.legend(fontsize=7)
    figure.suptitle("Sense-enable trim codes", fontsize=10)


def draw_model_vs_transistors(figure, data):
    axes = figure.subplots()
    values = [row[key] for reads in data.values() for row in reads
              for key in ("measured_mv", "model_mv")]
    span = np.array([0.9 * min(values), 1.1 * max(values)])

    # band around equality
    axes.fill_between(span, (1 - MODEL_BAND) * span, (1 + MODEL_BAND) * span,
                      color="0.85", label=f"model within {MODEL_BAND * 100:.0f} %")
    axes.plot(span, span, color="0.5", linewidth=0.8)

    for corner, reads in data.items():
        worst = max(row["error_pct"] for row in reads)
        axes.scatter([row["measured_mv"] for row in reads], [row["model_mv"] for row in reads],
                     s=14, color=corner_colour(corner),
                     label=f"{corner}, worst {worst:.1f} %")

    axes.set_xlim(span)
    axes.set_ylim(span)
    axes.set_xlabel("transistors, dV at sense-enable (mV)")
    axes.set_ylabel("model, dV at sense-enable (mV)")
    axes.set_title("Model against transistors, every read and slice", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")


def draw_offset_histogram(figure, data):
    rows = figure.subplots(len(data), 1, sharex=True, sharey=True, squeeze=False)[:, 0]
    edges = np.histogram_bin_edges(np.concatenate(list(data.values())), bins=20)

    for axes, (corner, values) in zip(rows, data.items()):
        sigma = np.std(values, ddof=1)
        axes.hist(values, bins=edges, color=corner_colour(corner), alpha=0.8,
                  label=f"{corner}, sigma {sigma:.2f} mV, {len(values)} samples")
        axes.set_ylabel("samples", fontsize=8)
        axes.tick_params(labelsize=8)
        axes.legend(fontsize=7, loc="upper right")

    rows[-1].set_xlabel("sense-amplifier input offset (mV)")
    rows[0].set_title("Sense-amplifier offset, mismatch samples", fontsize=10)


def draw_snm_butterfly(figure, data):
    axes = figure.subplots()

    q_sweep, qb_response = data["force_q"]
    qb_sweep, q_response = data["force_qb"]
    axes.plot(q_sweep, qb_response, label="q forced, qb follows")

    # qb-forced curve mirrored onto the q axis
    axes.plot(q_response, qb_sweep, label="qb forced, q follows, mirrored")

    axes.set_aspect("equal")
    axes.set_xlabel("V(q) (V)")
    axes.set_ylabel("V(qb) (V)")
    axes.set_title(f"Read butterfly, {data['corner']} sample {data['sample']}, "
                   f"read SNM {data['snm_mv']:.2f} mV\n"
                   f"lowest of {data['count']} samples", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")


PLOTS = {
    "trim_codes":           (load_trim_codes,           draw_trim_codes),
    "model_vs_transistors": (load_model_vs_transistors, draw_model_vs_transistors),
    "offset_histogram":     (load_offset_histogram,     draw_offset_histogram),
    "snm_butterfly":        (load_snm_butterfly,        draw_snm_butterfly),
}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run.")
    parser.add_argument("run", nargs="?", default="build/signoff/sram", type=Path)
    parser.add_argument("output", nargs="?", default="doc/plots", type=Path)
    parser.add_argument("--only", action="append", choices=sorted(PLOTS))
    parser.add_argument("--label", help="footer naming the run, default the run folder")
    arguments = parser.parse_args(argv)
    names = list(dict.fromkeys(arguments.only or PLOTS))

    try:
        if not arguments.run.is_dir():
            raise PlotError(f"{arguments.run}: run folder is missing")
        loaded = {name: PLOTS[name][0](arguments.run) for name in names}
    except PlotError as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1

    arguments.output.mkdir(parents=True, exist_ok=True)
    for name in names:
        figure = plt.figure(figsize=FIGURE_SIZE)
        PLOTS[name][1](figure, loaded[name])
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        footer(figure, arguments.label or f"sign-off run {arguments.run}")
        path = arguments.output / f"{name}.png"
        figure.savefig(path, dpi=DPI)
        plt.close(figure)
        print(f"{path}: {path.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
