# ==============================================================================
# test_model.py -- known answers of the bitline model
# ==============================================================================

import math

import numpy as np
import pytest

from model import extract, failure
from model.bitline import (Capacitance, Edge, ModelError, ReadCurrent, SplitBitline,
                           dummy_fall_time, predicted_differential, sense_differential)

VDD = 1.8


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def constant_current(amps):
    line = np.linspace(0, VDD, 10)
    gate = np.array([0.0, VDD])
    return ReadCurrent(line, gate, np.full((2, line.size), amps))


def step_edge():
    # at vdd from the start, as if the wordline had risen at once
    return Edge([0.0, 2e-9], [VDD, VDD])


def flat_capacitance(farads):
    return Capacitance([0.0, VDD], [farads, farads])


def closed_form(current, network, t):
    # two capacitors and a resistor, constant current out of the column
    total = network.column + network.sense
    tau = network.resistance * network.column * network.sense / total
    return (current * t - current * tau * (1 - math.exp(-t / tau))) / total


# ------------------------------------------------------------------------------
# Dummy bitline
# ------------------------------------------------------------------------------
def test_dummy_fall_is_charge_over_current():
    t = dummy_fall_time(VDD, 0.9, constant_current(1e-3), flat_capacitance(80e-15), step_edge())
    assert t == pytest.approx(80e-15 * 0.9 / 1e-3, rel=2e-3)


def test_dummy_fall_doubles_with_capacitance():
    edge = step_edge()
    single = dummy_fall_time(VDD, 0.9, constant_current(1e-3), flat_capacitance(80e-15), edge)
    double = dummy_fall_time(VDD, 0.9, constant_current(1e-3), flat_capacitance(160e-15), edge)
    assert double / single == pytest.approx(2.0, rel=5e-3)


def test_dummy_fall_under_a_ramped_wordline():
    # current rises with the wordline from -100 ps to 100 ps, so the charge
    # I (t + 100 ps)^2 / 400 ps reaches I * 72 ps at t = 69.7 ps
    line = np.linspace(0, VDD, 10)
    current = ReadCurrent(line, [0.0, VDD], np.outer([0.0, 1e-3], np.ones(line.size)))
    ramp = Edge([-100e-12, 100e-12], [0.0, VDD])
    t = dummy_fall_time(VDD, 0.9, current, flat_capacitance(80e-15), ramp)
    assert t == pytest.approx(math.sqrt(400e-12 * 72e-12) - 100e-12, rel=5e-3)


def test_dummy_trip_outside_supply_raises():
    with pytest.raises(ModelError):
        dummy_fall_time(VDD, 2.0, constant_current(1e-3), flat_capacitance(80e-15), step_edge())


def test_dummy_that_never_trips_raises():
    with pytest.raises(ModelError):
        dummy_fall_time(VDD, 0.9, constant_current(1e-9), flat_capacitance(80e-15), step_edge())


# ------------------------------------------------------------------------------
# Bitline
# ------------------------------------------------------------------------------
def test_constant_current_gives_i_t_over_c():
    network = SplitBitline(20e-15, 20e-15, 100.0)
    dv = sense_differential(VDD, constant_current(10e-6), network, step_edge(), 1e-9)
    assert dv == pytest.approx(10e-6 * 1e-9 / 40e-15, rel=2e-3)


def test_sense_side_lags_as_the_network_says():
    network = SplitBitline(21e-15, 22e-15, 2.4e3)
    dv = sense_differential(VDD, constant_current(100e-6), network, step_edge(), 150e-12)
    assert dv == pytest.approx(closed_form(100e-6, network, 150e-12), rel=5e-3)


def test_factor_of_two_in_capacitance_is_seen():
    edge = step_edge()
    single = sense_differential(VDD, constant_current(10e-6), SplitBitline(20e-15, 20e-15, 100.0),
                                edge, 1e-9)
    double = sense_differential(VDD, constant_current(10e-6), SplitBitline(40e-15, 40e-15, 100.0),
                                edge, 1e-9)
    assert single / double == pytest.approx(2.0, rel=5e-3)


def test_negative_read_current_raises():
    line = np.linspace(0, VDD, 10)
    with pytest.raises(ModelError):
        ReadCurrent(line, [0.0, VDD], np.full((2, line.size), -100e-6))


def test_network_too_fast_for_the_step_raises():
    with pytest.raises(ModelError):
        sense_differential(VDD, constant_current(1e-4), SplitBitline(2e-14, 2e-14, 1.0),
                           step_edge(), 100e-12)


def test_sense_before_wordline_raises():
    ramp = Edge([-50e-12, 50e-12], [0.0, VDD])
    with pytest.raises(ModelError):
        sense_differential(VDD, constant_current(1e-4), SplitBitline(2e-14, 2e-14, 1e3), ramp,
                           -100e-12)


def test_predicted_differential_adds_the_residual():
    # t_dbl = 80 fF * 0.9 V / 1 mA = 72 ps, plus 28 ps of residual
    network = SplitBitline(20e-15, 20e-15, 100.0)
    dv, t_dbl = predicted_differential(VDD, 0.9, constant_current(100e-6), constant_current(1e-3),
                                       network, flat_capacitance(80e-15), step_edge(), step_edge(),
                                       28e-12)
    assert t_dbl == pytest.approx(72e-12, rel=5e-3)
    assert dv == pytest.approx(100e-6 * 100e-12 / 40e-15, rel=1e-2)


def test_separable_current_scales_with_the_gate():
    line = np.linspace(0, VDD, 10)
    shape = (np.array([0.0, VDD]), np.array([0.0, 1.0]))
    current = ReadCurrent(line, [VDD], np.full((1, line.size), 1e-4), gate_shape=shape)
    assert current(VDD / 2, 1.0) == pytest.approx(0.5e-4)
    assert current(VDD, 1.0) == pytest.approx(1e-4)


# ------------------------------------------------------------------------------
# Simulation output
# ------------------------------------------------------------------------------
def test_missing_output_raises(tmp_path):
    with pytest.raises(ModelError):
        extract.read_table(tmp_path / "cell_current.data", ["v(bl)"])


def test_garbled_output_raises(tmp_path):
    path = tmp_path / "trip.data"
    path.write_text(" v-sweep v(dbl) v(det)\n 1.8 1.8 0.0\n 1.7 1.7 nonsense\n 1.6 1.6 0.1\n")
    with pytest.raises(ModelError):
        extract.read_table(path, ["v(dbl)", "v(det)"])


def test_missing_column_raises(tmp_path):
    path = tmp_path / "trip.data"
    path.write_text(" v-sweep v(dbl)\n 1.8 1.8\n 1.7 1.7\n 1.6 1.6\n")
    with pytest.raises(ModelError):
        extract.read_table(path, ["v(dbl)", "v(det)"])


def test_trip_voltage_known_answer(tmp_path):
    path = tmp_path / "trip.data"
    dbl = np.linspace(VDD, 0, 181)
    det = np.where(dbl > 0.95, 0.0, VDD)
    det = np.clip((1.0 - dbl) / 0.1 * VDD, 0, VDD)
    rows = "\n".join(f" {d:.6f} {d:.6f} {e:.6f}" for d, e in zip(dbl, det))
    path.write_text(" v-sweep v(dbl) v(det)\n" + rows + "\n")
    assert extract.trip_voltage(path, VDD) == pytest.approx(0.95, abs=1e-3)


def test_detector_that_never_switches_raises(tmp_path):
    path = tmp_path / "trip.data"
    rows = "\n".join(f" {d:.3f} {d:.3f} 0.0" for d in np.linspace(VDD, 0, 20))
    path.write_text(" v-sweep v(dbl) v(det)\n" + rows + "\n")
    with pytest.raises(ModelError):
        extract.trip_voltage(path, VDD)


def test_crossing_takes_the_first_after_start():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert extract.crossing(time, values, 0.5) == pytest.approx(0.5)
    assert extract.crossing(time, values, 0.5, start=1.0) == pytest.approx(2.5)
    assert extract.crossing(time, values, 0.5, rising=False) == pytest.approx(1.5)


def test_standard_cells_skips_defined_ones():
    netlist = ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n" \
              ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\n.ends\n"
    assert extract.standard_cells(netlist, "/nonexistent") == ""


def test_standard_cells_without_library_raises():
    with pytest.raises(ModelError):
        extract.standard_cells("", "/nonexistent")


# ------------------------------------------------------------------------------
# Failure probability
# ------------------------------------------------------------------------------
def test_one_sigma_bit_failure():
    assert failure.pfail_bit(15e-3, 15e-3) == pytest.approx(0.158655, rel=1e-4)


def test_array_failure_counts_both_sides_of_four_amplifiers():
    single = 2 * failure.pfail_bit(60e-3, 15e-3)
    assert failure.pfail_array(60e-3, 15e-3) == pytest.approx(1 - (1 - single) ** 4, rel=1e-9)
    assert failure.pfail_array(0.0, 15e-3) == pytest.approx(1.0)


def test_larger_differential_fails_less():
    assert failure.pfail_array(0.1) < failure.pfail_array(0.05)


def test_sensed_bit_follows_sign():
    assert failure.sensed_bit(1, 0.1, -0.05) == 1
    assert failure.sensed_bit(1, 0.1, -0.15) == 0
    assert failure.sensed_bit(0, 0.1, 0.15) == 1
    assert failure.sensed_bit(0, 0.1, 0.05) == 0


def test_searched_code_adds_guard_and_saturates():
    assert failure.searched_code([True, True, True, True]) == 1
    assert failure.searched_code([False, False, True, True]) == 3
    assert failure.searched_code([False, False, False, True]) == 3
    assert failure.searched_code([False, False, False, False]) is None


# ------------------------------------------------------------------------------
# Bitline network
# ------------------------------------------------------------------------------
def test_path_conductance_falls_towards_threshold():
    network = SplitBitline(20e-15, 20e-15, 2e3, 0.8, VDD)
    assert network.conductance(VDD) == pytest.approx(1 / 2e3)
    assert network.conductance(1.3) == pytest.approx(0.5 / 2e3)
    assert SplitBitline(20e-15, 20e-15, 2e3).conductance(1.0) == pytest.approx(1 / 2e3)


def test_threshold_outside_supply_raises():
    with pytest.raises(ModelError):
        SplitBitline(20e-15, 20e-15, 2e3, 1.9, VDD)


def test_network_fit_recovers_known_values(tmp_path):
    known = SplitBitline(22e-15, 18e-15, 2.2e3, 0.9, VDD)
    time = np.arange(0, 1.6e-9, 0.5e-12)
    near = extract.split_response(known, VDD, time, at_sense=False)
    far = extract.split_response(known, VDD, time, at_sense=True)
    rows = "\n".join(f" {t:.6e} {a:.6f} {b:.6f} {c:.6f} {d:.6f}"
                     for t, a, b, c, d in zip(time, near[:, 0], near[:, 1], far[:, 0], far[:, 1]))
    path = tmp_path / "bitline_cap.data"
    path.write_text(" time v(bl) v(sbl) v(bl_far) v(sbl_far)\n" + rows + "\n")
    network, rms = extract.bitline_network(path, VDD)
    assert network.column == pytest.approx(22e-15, rel=0.03)
    assert network.sense == pytest.approx(18e-15, rel=0.03)
    assert network.resistance == pytest.approx(2.2e3, rel=0.05)
    assert rms < 2e-3


def test_other_line_start_enters_the_differential():
    network = SplitBitline(20e-15, 20e-15, 100.0)
    level = sense_differential(VDD, constant_current(10e-6), network, step_edge(), 1e-9)
    lower = sense_differential(VDD, constant_current(10e-6), network, step_edge(), 1e-9,
                               start=(VDD, VDD, VDD - 0.05, VDD - 0.05))
    assert level - lower == pytest.approx(0.05, rel=2e-3)


# ------------------------------------------------------------------------------
# Logic bench corner file
# ------------------------------------------------------------------------------
def test_model_case_keeps_four_codes():
    import model_case
    written = model_case.case({"dv_v": [0.2, 0.3, 0.5, 0.9]}, "ss_cold")
    assert written["dv_v"] == [0.2, 0.3, 0.5, 0.9]
    assert written["corner"] == "ss_cold"
    with pytest.raises(ValueError):
        model_case.case({"dv_v": [0.2, 0.3, 0.5]}, "ss_cold")
    with pytest.raises(ValueError):
        model_case.case({}, "ss_cold")
