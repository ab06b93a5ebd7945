# ==============================================================================
# bitline.py -- bitline and dummy bitline discharge at sense-enable
# ==============================================================================

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RegularGridInterpolator

TIME_STEP_S = 0.25e-12


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Read current of a cell or of the replica
# ------------------------------------------------------------------------------
class ReadCurrent:
    """I(V_wordline, V_line), the current a read draws out of its line.

    `line` and `gate` are the voltage grids and `current[gate, line]` the
    table. A table of one gate row holds the line sweep at full wordline, and
    `gate_shape`, the current against the wordline at full line, then scales
    it, so I = I_line(V_line) * shape(V_wordline).
    """

    def __init__(self, line, gate, current, gate_shape=None):
        line = np.asarray(line, dtype=float)
        gate = np.asarray(gate, dtype=float)
        current = np.asarray(current, dtype=float)
        if current.shape != (gate.size, line.size):
            raise ModelError(f"current table is {current.shape}, grids are {gate.size} x {line.size}")
        if not np.all(np.isfinite(current)):
            raise ModelError("current table holds nan or inf")
        if np.any(np.diff(line) <= 0) or np.any(np.diff(gate) < 0):
            raise ModelError("voltage grids must rise")
        if current[-1, -1] <= 0:
            raise ModelError("read current at full wordline and full line is not positive")
        self.line = line
        self.gate = gate
        self.current = current
        self.gate_shape = gate_shape
        if gate.size > 1:
            self._table = RegularGridInterpolator((gate, line), current,
                                                  bounds_error=False, fill_value=None)

    def __call__(self, wordline, line):
        if self.gate.size > 1:
            return float(self._table([[wordline, line]])[0])
        full = np.interp(line, self.line, self.current[0])
        if self.gate_shape is None:
            return float(full)
        gate, shape = self.gate_shape
        return float(full * np.interp(wordline, gate, shape))


# ------------------------------------------------------------------------------
# Capacitance against voltage
# ------------------------------------------------------------------------------
@dataclass
class Capacitance:
    voltage: np.ndarray
    farads: np.ndarray

    def __post_init__(self):
        self.voltage = np.asarray(self.voltage, dtype=float)
        self.farads = np.asarray(self.farads, dtype=float)
        if self.voltage.size < 2 or self.voltage.shape != self.farads.shape:
            raise ModelError("capacitance table is empty or ragged")
        if np.any(self.farads <= 0) or not np.all(np.isfinite(self.farads)):
            raise ModelError("capacitance must be positive and finite")
        order = np.argsort(self.voltage)
        self.voltage = self.voltage[order]
        self.farads = self.farads[order]

    def __call__(self, volts):
        return float(np.interp(volts, self.voltage, self.farads))


@dataclass
class SplitBitline:
    """Column and sense-side capacitances with the mux and pass gates between.

    The path is PMOS with its gate low, so its conductance falls with the
    higher of its two ends, V, towards the threshold:

        G(V) = (V - threshold) / (resistance * (vdd - threshold))

    where resistance is its value with both ends at vdd. A threshold of None
    keeps the resistance constant.
    """
    column: float
    sense: float
    resistance: float
    threshold: float = None
    vdd: float = None

    def __post_init__(self):
        if min(self.column, self.sense, self.resistance) <= 0:
            raise ModelError("bitline network values must be positive")
        if self.threshold is not None and (self.vdd is None or not 0 <= self.threshold < self.vdd):
            raise ModelError("the path threshold must lie between 0 and vdd")

    def conductance(self, high):
        if self.threshold is None:
            return 1.0 / self.resistance
        overdrive = max(high - self.threshold, 0.02 * (self.vdd - self.threshold))
        return overdrive / (self.resistance * (self.vdd - self.threshold))


# ------------------------------------------------------------------------------
# Wordline edge
# ------------------------------------------------------------------------------
@dataclass
class Edge:
    """A wordline's rise, with time counted from its half-supply crossing."""
    time: np.ndarray
    volts: np.ndarray

    def __post_init__(self):
        self.time = np.asarray(self.time, dtype=float)
        self.volts = np.asarray(self.volts, dtype=float)
        if self.time.size < 2 or np.any(np.diff(self.time) <= 0):
            raise ModelError("edge time must rise")

    def __call__(self, t):
        return float(np.interp(t, self.time, self.volts))


# ------------------------------------------------------------------------------
# Dummy bitline
# ------------------------------------------------------------------------------
def dummy_fall_time(vdd, trip, current, capacitance, edge, limit_s=5e-9):
    """t_dbl: dummy wordline at half supply to the dummy bitline at the trip.

        C_dbl(V) dV/dt = -I_rep(V_dwl(t), V)
    """
    if not 0 < trip < vdd:
        raise ModelError(f"trip voltage {trip} V is outside the supply")
    t = edge.time[0]
    volts = vdd
    while t < limit_s:
        step = TIME_STEP_S
        slope = -current(edge(t), volts) / capacitance(volts)
        middle = volts + 0.5 * step * slope
        slope = -current(edge(t + 0.5 * step), middle) / capacitance(middle)
        after = volts + step * slope
        if after <= trip:
            return t + step * (volts - trip) / (volts - after)
        volts = after
        t += step
    raise ModelError("dummy bitline never reaches the trip voltage")


# ------------------------------------------------------------------------------
# Bitline
# ------------------------------------------------------------------------------
def sense_differential(vdd, current, network, edge, duration, start=None):
    """dV at the sense input, `duration` after the wordline's half crossing.

    On the side that reads, and on the other side without the cell current:

        C_col   dV_col/dt   = -I_cell(V_wl(t), V_col) - (V_col - V_sense) / R
        C_sense dV_sense/dt =  (V_col - V_sense) / R

    start holds the column and sense levels of the reading side and then of
    the other side when the wordline starts to rise; all are vdd by default.
    """
    exchange = network.resistance * network.column * network.sense / (network.column + network.sense)
    if exchange < 2 * TIME_STEP_S:
        raise ModelError(f"bitline network time constant {exchange:.2e} s is below two steps")
    levels = np.array(start if start is not None else (vdd, vdd, vdd, vdd), dtype=float)
    if levels.shape != (4,) or not np.all(np.isfinite(levels)):
        raise ModelError("start needs four finite levels")
    t = edge.time[0]
    stop = duration
    if stop < t:
        raise ModelError("sense-enable comes before the wordline starts to rise")

    def slopes(time, levels):
        column, sense, other_column, other_sense = levels
        through = (column - sense) * network.conductance(max(column, sense))
        other_through = ((other_column - other_sense)
                         * network.conductance(max(other_column, other_sense)))
        return np.array([(-current(edge(time), column) - through) / network.column,
                         through / network.sense,
                         -other_through / network.column,
                         other_through / network.sense])

    while t < stop:
        step = min(TIME_STEP_S, stop - t)
        middle = levels + 0.5 * step * slopes(t, levels)
        levels = levels + step * slopes(t + 0.5 * step, middle)
        t += step
    return float(levels[3] - levels[1])


def predicted_differential(vdd, trip, cell, replica, bitline, dummy, wordline, dummy_edge,
                           residual, start=None):
    """dV at sense-enable for one code.

    The wordline reaches half supply t_skew after the dummy wordline, and
    sense-enable t_se after the dummy bitline trips, so sense-enable comes
    t_dbl + t_se - t_skew after the wordline's half crossing.
    """
    t_dbl = dummy_fall_time(vdd, trip, replica, dummy, dummy_edge)
    return sense_differential(vdd, cell, bitline, wordline, t_dbl + residual, start), t_dbl
