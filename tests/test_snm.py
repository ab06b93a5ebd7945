# ==============================================================================
# test_snm.py -- read SNM post-processing against known squares
# ==============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "snm.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import snm  # noqa: E402

VDD = 1.8


# ------------------------------------------------------------------------------
# Curve files
# ------------------------------------------------------------------------------

def densify(corners, pieces=10):
    points = [corners[0]]
    for (x0, y0), (x1, y1) in zip(corners, corners[1:]):
        for step in range(1, pieces + 1):
            share = step / pieces
            points.append((x0 + share * (x1 - x0), y0 + share * (y1 - y0)))
    return points


def write_curve(path, probe, corners):
    with open(path, "w") as handle:
        handle.write(f" v-sweep          {probe}        \n")
        for sweep, response in densify(corners):
            handle.write(f" {sweep:.9e}  {response:.9e} \n")


def step(trip, low=0.0):
    """Ideal inverter that falls from VDD to low at the trip point."""
    return [(0.0, VDD), (trip, VDD), (trip, low), (VDD, low)]


def ramp(start, width):
    return [(0.0, VDD), (start, VDD), (start + width, 0.0), (VDD, 0.0)]


def write_pair(folder, force_q, force_qb):
    write_curve(os.path.join(folder, snm.FORCE_Q_FILE), snm.FORCE_Q_PROBE, force_q)
    write_curve(os.path.join(folder, snm.FORCE_QB_FILE), snm.FORCE_QB_PROBE, force_qb)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_step_curves(tmp_path):
    # q-low lobe is [0, 0.5] x [0.6, 1.8], q-high lobe is [0.5, 1.8] x [0, 0.6]
    write_pair(tmp_path, step(0.5), step(0.6))
    q_low, q_high = snm.lobes(
        snm.read_curve(tmp_path / snm.FORCE_Q_FILE, snm.FORCE_Q_PROBE),
        snm.read_curve(tmp_path / snm.FORCE_QB_FILE, snm.FORCE_QB_PROBE))
    assert q_low == pytest.approx(0.5, abs=1e-9)
    assert q_high == pytest.approx(0.6, abs=1e-9)
    assert snm.read_snm(tmp_path) == pytest.approx(0.5, abs=1e-9)


def test_smaller_lobe_either_order(tmp_path):
    write_pair(tmp_path, step(0.6), step(0.5))
    q_low, q_high = snm.lobes(
        snm.read_curve(tmp_path / snm.FORCE_Q_FILE, snm.FORCE_Q_PROBE),
        snm.read_curve(tmp_path / snm.FORCE_QB_FILE, snm.FORCE_QB_PROBE))
    assert q_low == pytest.approx(0.6, abs=1e-9)
    assert q_high == pytest.approx(0.5, abs=1e-9)
    assert snm.read_snm(tmp_path) == pytest.approx(0.5, abs=1e-9)


def test_ramp_curves(tmp_path):
    # Both inverters fall from (0.6, 1.8) to (0.9, 0). The best square has its
    # lower-left corner at (0, 0.9) and its upper-right corner on the ramp
    # y = 1.8 - 6 (x - 0.6), so 0.9 + t = 5.4 - 6 t and t = 9/14 V.
    write_pair(tmp_path, ramp(0.6, 0.3), ramp(0.6, 0.3))
    assert snm.read_snm(tmp_path) == pytest.approx(9 / 14, abs=1e-9)


def test_script_prints_one_line(tmp_path):
    write_pair(tmp_path, step(0.5), step(0.6))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "read_snm_mv = 500.00\n"


# ------------------------------------------------------------------------------
# No valid SNM
# ------------------------------------------------------------------------------

def test_one_lobe_fails(tmp_path):
    # read bump of 1.0 V on the low node, above the other inverter's trip point
    write_pair(tmp_path, step(0.5, low=1.0), step(0.6))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "one lobe" in result.stderr


def test_rising_curve_fails(tmp_path):
    write_pair(tmp_path, [(0.0, 0.0), (VDD / 2, VDD / 2), (VDD, VDD)], step(0.6))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "not a falling transfer curve" in result.stderr


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    write_pair(tmp_path, step(0.5), step(0.6))
    os.remove(tmp_path / snm.FORCE_QB_FILE)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_empty_file_fails(tmp_path):
    write_pair(tmp_path, step(0.5), step(0.6))
    (tmp_path / snm.FORCE_Q_FILE).write_text("")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "empty" in result.stderr


@pytest.mark.parametrize("text, message", [
    (" v-sweep v(x1.qb)\n 0.0 1.8\n 0.5 nan-ish\n", "not numeric"),
    (" v-sweep v(x1.qb)\n 0.0 1.8\n 0.5\n", "columns"),
    ("\x00\x17\xff binary\n", "columns"),
    (" v-sweep v(x1.qb)\n 0.0 1.8\n 0.1 inf\n 0.2 1.7\n 0.3 1.6\n 0.4 1.5\n", "not finite"),
])
def test_garbled_file_fails(tmp_path, text, message):
    write_pair(tmp_path, step(0.5), step(0.6))
    (tmp_path / snm.FORCE_Q_FILE).write_text(text)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("header", [
    " v-sweep v(x1.q)\n",
    " v-sweep v(x1.q) v(x1.qb)\n",
])
def test_wrong_columns_fail(tmp_path, header):
    write_pair(tmp_path, step(0.5), step(0.6))
    path = tmp_path / snm.FORCE_Q_FILE
    lines = path.read_text().splitlines(True)
    path.write_text(header + "".join(lines[1:]))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "columns" in result.stderr


def test_descending_sweep_fails(tmp_path):
    write_pair(tmp_path, step(0.5), step(0.6))
    path = tmp_path / snm.FORCE_QB_FILE
    lines = path.read_text().splitlines(True)
    path.write_text(lines[0] + "".join(reversed(lines[1:])))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "not ascending" in result.stderr
