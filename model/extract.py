# ==============================================================================
# extract.py -- model parameters from the kit simulations
# ==============================================================================

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from model.bitline import Capacitance, Edge, ModelError, ReadCurrent, SplitBitline

DECK_DIR = Path(__file__).resolve().parent / "decks"

# kit cells that the read deck drives its inputs and loads with
STANDARD_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfxtp_1"]
STANDARD_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# known currents of the capacitance decks, and when they are full
BITLINE_TEST_CURRENT_A = 100e-6
DUMMY_TEST_CURRENT_A   = 200e-6
TEST_CURRENT_FULL_S    = 1.25e-9

# replica deck schedule, each code's window and its two sweeps
REPLICA_PERIOD_S = 165e-9
REPLICA_LINE_S   = (5e-9, 105e-9)
REPLICA_GATE_S   = (110e-9, 160e-9)

# read deck schedule
READ_EDGES_S  = [18e-9, 23e-9]
READ_ROWS     = ["wla", "wlb"]
READ_WORDS    = [0b0101, 0b1010]
SLICES        = 4
EDGE_BEFORE_S = 0.3e-9
EDGE_AFTER_S  = 1.2e-9
Q_SAMPLE_S    = 3.8e-9


# ------------------------------------------------------------------------------
# Running a deck
# ------------------------------------------------------------------------------
def standard_cells(netlist_text, pdk_root):
    """Kit cells the decks use that the netlist does not define already."""
    missing = [name for name in STANDARD_CELLS
               if not re.search(rf"^\.subckt\s+{name}\s", netlist_text, re.M | re.I)]
    if not missing:
        return ""
    library = Path(pdk_root) / STANDARD_LIBRARY
    if not library.is_file():
        raise ModelError(f"{library}: kit cell library not found")
    text = library.read_text()
    blocks = []
    for name in missing:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise ModelError(f"{name} not found in {library}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def prepare(run_dir, root, header, netlist, pdk_root):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise ModelError(f"{path}: not found")
    (run_dir / "stdcells.spice").write_text(
        standard_cells(Path(netlist).read_text(), pdk_root))
    macro = run_dir / "macro"
    if macro.is_symlink() or macro.exists():
        macro.unlink()
    macro.symlink_to(Path(root).resolve() / "macro")


def run_deck(name, run_dir, header, netlist, outputs):
    """Run one deck in run_dir with the corner's header and cells.

    Every file in `outputs` must be written by this run.
    """
    run_dir = Path(run_dir)
    lines = (DECK_DIR / f"{name}.sp").read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}", ".include stdcells.spice"]
    deck += lines[1:]
    (run_dir / f"{name}.sp").write_text("\n".join(deck) + "\n")
    for output in outputs:
        (run_dir / output).unlink(missing_ok=True)

    with open(run_dir / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir,
                                stdout=log, stderr=subprocess.STDOUT, check=False)
    log_text = (run_dir / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode}")
    for line in log_text.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise ModelError(f"{name}: {line.strip()}")
    for output in outputs:
        if not (run_dir / output).is_file():
            raise ModelError(f"{name}: {output} was not written")


# ------------------------------------------------------------------------------
# Reading wrdata files
# ------------------------------------------------------------------------------
def read_table(path, columns):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by name."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: not found")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise ModelError(f"{path}: fewer than two data rows")
    header = rows[0]
    for name in columns:
        if name not in header:
            raise ModelError(f"{path}: no column {name}")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise ModelError(f"{path}: a data row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ModelError(f"{path}: rows and header differ in length")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: data hold nan or inf")
    return {name: data[:, header.index(name)] for name in columns}


def crossing(time, values, level, start=-np.inf, rising=True):
    above = values >= level if rising else values <= level
    index = np.flatnonzero(~above[:-1] & above[1:]) + 1
    index = index[time[index] > start]
    if index.size == 0:
        raise ModelError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V")
    i = index[0]
    fraction = (level - values[i - 1]) / (values[i] - values[i - 1])
    return float(time[i - 1] + fraction * (time[i] - time[i - 1]))


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
def cell_current(path):
    table = read_table(path, ["v(wl)", "v(bl)", "current"])
    gate = np.unique(np.round(table["v(wl)"], 6))
    line = np.unique(np.round(table["v(bl)"], 6))
    if gate.size * line.size != table["current"].size:
        raise ModelError(f"{path}: sweep is not a full grid")
    return ReadCurrent(line, gate, table["current"].reshape(gate.size, line.size))


def replica_currents(path, vdd, codes=4):
    """Per code, the line sweep at full dummy wordline and the gate shape.

    Each code's window of the deck holds a fall of the dummy bitline and then
    a fall of the dummy wordline (REPLICA_* below).
    """
    table = read_table(path, ["time", "v(line)", "v(dwl)", "current"])
    time = table["time"]
    currents = []
    for code in range(codes):
        start = code * REPLICA_PERIOD_S
        line_part = ((time > start + REPLICA_LINE_S[0]) & (time < start + REPLICA_LINE_S[1])
                     & (table["v(dwl)"] > vdd - 1e-3))
        gate_part = ((time > start + REPLICA_GATE_S[0]) & (time < start + REPLICA_GATE_S[1])
                     & (table["v(line)"] > vdd - 1e-3))
        if np.count_nonzero(line_part) < 20 or np.count_nonzero(gate_part) < 20:
            raise ModelError(f"{path}: code {code} has too few points in its sweeps")
        line, along_line = unique_rising(table["v(line)"][line_part], table["current"][line_part])
        gate, along_gate = unique_rising(table["v(dwl)"][gate_part], table["current"][gate_part])
        full = along_gate[-1]
        if full <= 0:
            raise ModelError(f"{path}: code {code} draws no current at full wordline")
        currents.append(ReadCurrent(line, [line[-1]], along_line[np.newaxis, :],
                                    gate_shape=(gate, along_gate / full)))
    return currents


def unique_rising(volts, values):
    order = np.argsort(volts)
    volts, values = volts[order], values[order]
    keep = np.concatenate([[True], np.diff(volts) > 1e-6])
    return volts[keep], values[keep]


def trip_voltage(path, vdd):
    table = read_table(path, ["v(dbl)", "v(det)"])
    # dbl falls along the sweep, det rises
    order = np.argsort(-table["v(dbl)"])
    dbl, det = table["v(dbl)"][order], table["v(det)"][order]
    index = np.flatnonzero(det >= vdd / 2)
    if index.size == 0 or index[0] == 0:
        raise ModelError(f"{path}: the detector never switches")
    i = index[0]
    fraction = (vdd / 2 - det[i - 1]) / (det[i] - det[i - 1])
    return float(dbl[i - 1] + fraction * (dbl[i] - dbl[i - 1]))


def dummy_capacitance(path, vdd):
    """C_dbl(V) = I / (-dV/dt) while the known current is full."""
    table = read_table(path, ["time", "v(dbl)"])
    time, volts = table["time"], table["v(dbl)"]
    keep = (time > TEST_CURRENT_FULL_S + 20e-12) & (volts > 0.3) & (volts < vdd - 0.02)
    if np.count_nonzero(keep) < 5:
        raise ModelError(f"{path}: too few points on the ramp")
    slope = np.gradient(volts, time)[keep]
    if np.any(slope >= 0):
        raise ModelError(f"{path}: the dummy bitline does not fall under the test current")
    return Capacitance(volts[keep], DUMMY_TEST_CURRENT_A / -slope)


def test_current(time):
    return BITLINE_TEST_CURRENT_A * np.clip((time - 1.2e-9) / (TEST_CURRENT_FULL_S - 1.2e-9), 0, 1)


def split_response(network, vdd, time, at_sense):
    """Column and sense voltages of the network under the test current."""
    column = sense = vdd
    out = np.empty((time.size, 2))
    for i, t in enumerate(time):
        if i:
            step = t - time[i - 1]
            current = test_current(t)
            through = (column - sense) * network.conductance(max(column, sense))
            column += step * (-through - (0 if at_sense else current)) / network.column
            sense += step * (through - (current if at_sense else 0)) / network.sense
        out[i] = column, sense
    return out


def bitline_network(path, vdd, swing=0.6):
    """Fit column and sense capacitance and the path between them.

    The first slice takes the test current at its column, the second at its
    sense input. The fit covers the first `swing` volts of each fall.
    """
    table = read_table(path, ["time", "v(bl)", "v(sbl)", "v(bl_far)", "v(sbl_far)"])
    grid = np.arange(1.15e-9, table["time"][-1], 0.5e-12)
    measured = [np.interp(grid, table["time"], table[name])
                for name in ("v(bl)", "v(sbl)", "v(bl_far)", "v(sbl_far)")]
    window = [measured[0] > vdd - swing, measured[3] > vdd - swing]
    if min(np.count_nonzero(w) for w in window) < 20:
        raise ModelError(f"{path}: too few points in the fitted swing")
    start = [measured[0][0], measured[2][0]]

    def residuals(values):
        network = SplitBitline(values[0] * 1e-15, values[1] * 1e-15, values[2] * 1e3,
                               values[3], vdd)
        near = split_response(network, start[0], grid, at_sense=False)
        far = split_response(network, start[1], grid, at_sense=True)
        return np.concatenate([
            (near[:, 0] - measured[0])[window[0]], (near[:, 1] - measured[1])[window[0]],
            (far[:, 0] - measured[2])[window[1]], (far[:, 1] - measured[3])[window[1]]])

    fit = least_squares(residuals, [20.0, 20.0, 2.0, 0.3],
                        bounds=([0.5, 0.5, 0.05, 0.0], [500, 500, 100, 0.9 * vdd]))
    if not fit.success:
        raise ModelError(f"{path}: bitline network fit failed ({fit.message})")
    rms = float(np.sqrt(np.mean(fit.fun ** 2)))
    network = SplitBitline(fit.x[0] * 1e-15, fit.x[1] * 1e-15, fit.x[2] * 1e3, fit.x[3], vdd)
    return network, rms


# ------------------------------------------------------------------------------
# The short read
# ------------------------------------------------------------------------------
@dataclass
class SenseEvent:
    read: int
    slice: int
    measured_v: float
    wordline: Edge
    dummy: Edge
    t_skew: float
    t_se: float
    t_dbl_measured: float
    start: tuple

    @property
    def residual(self):
        return self.t_se - self.t_skew


@dataclass
class ShortRead:
    events: list = field(default_factory=list)
    wrong_bits: int = 0


def edge_around(time, values, level):
    """The rise only, up to its peak. The edge holds the peak afterwards,
    since the kill that ends the pulse at code 1 comes later at other codes."""
    half = crossing(time, values, level)
    keep = (time > half - EDGE_BEFORE_S) & (time < half + EDGE_AFTER_S)
    time, values = time[keep], values[keep]
    peak = int(np.argmax(values)) + 1
    return half, Edge(time[:peak] - half, values[:peak])


def short_read(path, vdd, trip):
    names = (["time", "dwl", "dbl"] + [f"q{bit}" for bit in range(4)]
             + [f"se{s}" for s in range(SLICES)]
             + [f"{row}{s}" for row in READ_ROWS for s in range(SLICES)]
             + [f"{line}{s}" for line in ("bl", "blb") for s in range(SLICES)]
             + [f"{column}{read}{s}" for column in ("col", "colb") for read in ("a", "b")
                for s in range(SLICES)])
    wave = read_table(path, names)
    time = wave["time"]
    result = ShortRead()
    for read, (edge, row, word) in enumerate(zip(READ_EDGES_S, READ_ROWS, READ_WORDS)):
        window = (time > edge) & (time < edge + Q_SAMPLE_S + 0.05e-9)
        if not np.any(window) or time[-1] < edge + Q_SAMPLE_S:
            raise ModelError(f"{path}: run ends before read {read} is sampled")
        t = time[window]
        for bit in range(4):
            high = np.interp(edge + Q_SAMPLE_S, time, wave[f"q{bit}"]) > vdd / 2
            result.wrong_bits += int(high != bool(word >> bit & 1))

        dwl_half, dummy = edge_around(t, wave["dwl"][window], vdd / 2)
        tripped = crossing(t, wave["dbl"][window], trip, start=dwl_half, rising=False)
        for s in range(SLICES):
            wl_half, wordline = edge_around(t, wave[f"{row}{s}"][window], vdd / 2)
            se_half = crossing(t, wave[f"se{s}"][window], vdd / 2, start=dwl_half)
            true_sense = np.interp(se_half, time, wave[f"bl{s}"])
            complement_sense = np.interp(se_half, time, wave[f"blb{s}"])
            split = abs(true_sense - complement_sense)

            # levels where the wordline starts, reading side first
            begin = wl_half + wordline.time[0]
            letter = "ab"[read]
            true_side = (np.interp(begin, time, wave[f"col{letter}{s}"]),
                         np.interp(begin, time, wave[f"bl{s}"]))
            complement_side = (np.interp(begin, time, wave[f"colb{letter}{s}"]),
                               np.interp(begin, time, wave[f"blb{s}"]))
            if true_sense < complement_sense:
                start = true_side + complement_side
            else:
                start = complement_side + true_side
            result.events.append(SenseEvent(
                read=read, slice=s, measured_v=float(split), wordline=wordline, dummy=dummy,
                t_skew=wl_half - dwl_half, t_se=se_half - tripped,
                t_dbl_measured=tripped - dwl_half, start=tuple(float(v) for v in start)))
    return result


# ------------------------------------------------------------------------------
# Everything at one corner
# ------------------------------------------------------------------------------
@dataclass
class Corner:
    vdd: float
    trip: float
    cell: ReadCurrent
    replica: list
    bitline: SplitBitline
    bitline_fit_rms: float
    dummy: Capacitance
    read: ShortRead


def extract(run_dir, root, header, netlist, vdd, pdk_root):
    run_dir = Path(run_dir)
    prepare(run_dir, root, header, netlist, pdk_root)
    run_deck("cell_current", run_dir, header, netlist, ["cell_current.data"])
    run_deck("replica_current", run_dir, header, netlist, ["replica_current.data"])
    run_deck("trip", run_dir, header, netlist, ["trip.data"])
    run_deck("bitline_cap", run_dir, header, netlist, ["bitline_cap.data"])
    run_deck("dummy_cap", run_dir, header, netlist, ["dummy_cap.data"])
    run_deck("read", run_dir, header, netlist, ["read.data"])

    trip = trip_voltage(run_dir / "trip.data", vdd)
    bitline, rms = bitline_network(run_dir / "bitline_cap.data", vdd)
    return Corner(
        vdd=vdd, trip=trip,
        cell=cell_current(run_dir / "cell_current.data"),
        replica=replica_currents(run_dir / "replica_current.data", vdd),
        bitline=bitline, bitline_fit_rms=rms,
        dummy=dummy_capacitance(run_dir / "dummy_cap.data", vdd),
        read=short_read(run_dir / "read.data", vdd, trip))


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"environment lacks {', '.join(missing)}")
    return {name: os.environ[name] for name in names}
