# ==============================================================================
# test_write_margin.py -- write margin post-processing on known waveforms
# ==============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "write_margin.py")

import write_margin  # noqa: E402

VDD = 1.8
EDGES = [1e-9, 5e-9, 9e-9]
STOP = 12e-9
STEP = 2e-12


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def pwl(points, moment):
    if moment <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if moment <= t1:
            return v0 + (moment - t0) * (v1 - v0) / (t1 - t0)
    return points[-1][1]


def clock():
    points = [(0.0, 0.0)]
    for edge in EDGES:
        points += [(edge, 0.0), (edge + 50e-12, VDD), (edge + 2e-9, VDD), (edge + 2.05e-9, 0.0)]
    return points


def wordline(rise, fall):
    """Pulses that reach VDD 200 ps after rise[k] and fall to 0 in 100 ps from fall[k]."""
    points = [(0.0, 0.0)]
    for up, down in zip(rise, fall):
        points += [(up, 0.0), (up + 200e-12, VDD), (down, VDD), (down + 100e-12, 0.0)]
    return points


def node(start, moves):
    """A node from level start that swings rail to rail in 40 ps at each move."""
    points = [(0.0, start)]
    level = start
    for moment in moves:
        points += [(moment, level), (moment + 40e-12, VDD - level)]
        level = VDD - level
    return points


def precharge(restart=None):
    """Precharge ends 100 ps after each edge and turns on again 2.5 ns after it,
    or restart after it."""
    points = [(0.0, 0.0)]
    for edge in EDGES:
        on = edge + (2.5e-9 if restart is None else restart)
        points += [(edge + 100e-12, 0.0), (edge + 150e-12, VDD), (on, VDD), (on + 50e-12, 0.0)]
    return points


def write_file(folder, wl, q, qb, columns=None, lines=None, pre=None):
    columns = columns or write_margin.COLUMNS
    path = os.path.join(folder, write_margin.DATA_FILE)
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        if lines is not None:
            handle.writelines(lines)
            return path
        count = int(round(STOP / STEP))
        for index in range(count + 1):
            moment = index * STEP
            values = [moment, VDD, pwl(clock(), moment), pwl(wl, moment),
                      pwl(q, moment), pwl(qb, moment), pwl(pre or precharge(), moment)]
            handle.write(" ".join(f"{value:.9e}" for value in values) + "\n")
    return path


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values


# every cycle's wordline rises 300 ps after its edge and falls 900 ps after it
RISE = [edge + 300e-12 for edge in EDGES]
FALL = [edge + 900e-12 for edge in EDGES]


def fall_90(cycle):
    return FALL[cycle] + 10e-12


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_margin_runs_from_later_node_to_wordline_fall(tmp_path):
    # write 0: q falls first, qb crosses 100 ps later; write 1: qb falls first
    q = node(0.0, [EDGES[0] + 500e-12, EDGES[1] + 400e-12, EDGES[2] + 600e-12])
    qb = node(VDD, [EDGES[0] + 500e-12, EDGES[1] + 500e-12, EDGES[2] + 450e-12])
    write_file(tmp_path, wordline(RISE, FALL), q, qb)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # each node crosses half supply 20 ps into its 40 ps swing
    assert values["margin_0_ps"] == pytest.approx((fall_90(1) - (EDGES[1] + 520e-12)) * 1e12, abs=0.5)
    assert values["margin_1_ps"] == pytest.approx((fall_90(2) - (EDGES[2] + 620e-12)) * 1e12, abs=0.5)
    assert values["margin_0_ps"] == pytest.approx(390.0, abs=0.5)
    assert values["margin_1_ps"] == pytest.approx(290.0, abs=0.5)
    assert values["write_margin_ps"] == pytest.approx(290.0, abs=0.5)


def test_flip_after_wordline_fall_is_negative(tmp_path):
    q = node(0.0, [EDGES[0] + 500e-12, EDGES[1] + 980e-12, EDGES[2] + 500e-12])
    qb = node(VDD, [EDGES[0] + 500e-12, EDGES[1] + 960e-12, EDGES[2] + 500e-12])
    write_file(tmp_path, wordline(RISE, FALL), q, qb)
    values = figures(run_script(tmp_path).stdout)
    assert values["margin_0_ps"] == pytest.approx(-90.0, abs=0.5)
    assert values["write_margin_ps"] == pytest.approx(-90.0, abs=0.5)


@pytest.mark.parametrize("first, second", [(300e-12, 700e-12), (700e-12, 300e-12)])
def test_smaller_margin_is_kept_in_either_order(tmp_path, first, second):
    q = node(0.0, [EDGES[0] + 500e-12, EDGES[1] + first, EDGES[2] + second])
    qb = node(VDD, [EDGES[0] + 500e-12, EDGES[1] + first, EDGES[2] + second])
    write_file(tmp_path, wordline(RISE, FALL), q, qb)
    values = figures(run_script(tmp_path).stdout)
    assert values["margin_0_ps"] == pytest.approx(910.0 - first * 1e12 - 20.0, abs=0.5)
    assert values["margin_1_ps"] == pytest.approx(910.0 - second * 1e12 - 20.0, abs=0.5)
    assert values["write_margin_ps"] == pytest.approx(910.0 - 700.0 - 20.0, abs=0.5)


def test_cell_that_never_flips_fails(tmp_path):
    # the preset write lands, the write of 0 does not, so the write of 1 has nothing to do
    q = node(0.0, [EDGES[0] + 500e-12])
    qb = node(VDD, [EDGES[0] + 500e-12])
    write_file(tmp_path, wordline(RISE, FALL), q, qb)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["margin_0_ps"] == write_margin.FAIL_PS
    assert "margin_1_ps" not in values
    assert values["write_margin_ps"] == write_margin.FAIL_PS


def test_wordline_below_90_percent_fails(tmp_path):
    low = [(0.0, 0.0)]
    for up, down in zip(RISE, FALL):
        low += [(up, 0.0), (up + 200e-12, 0.85 * VDD), (down, 0.85 * VDD), (down + 100e-12, 0.0)]
    q = node(0.0, [EDGES[0] + 500e-12, EDGES[1] + 500e-12, EDGES[2] + 500e-12])
    qb = node(VDD, [EDGES[0] + 500e-12, EDGES[1] + 500e-12, EDGES[2] + 500e-12])
    write_file(tmp_path, low, q, qb)
    values = figures(run_script(tmp_path).stdout)
    assert values["write_margin_ps"] == write_margin.FAIL_PS


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_run_that_ends_with_the_wordline_high_fails(tmp_path):
    q = node(0.0, [EDGES[0] + 500e-12, EDGES[1] + 500e-12, EDGES[2] + 500e-12])
    qb = node(VDD, [EDGES[0] + 500e-12, EDGES[1] + 500e-12, EDGES[2] + 500e-12])
    write_file(tmp_path, wordline(RISE, FALL[:2] + [STOP + 1e-9]), q, qb)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "ends too early" in result.stderr
    assert "write_margin_ps" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "write_margin_ps" not in result.stdout


def test_non_numeric_line_fails(tmp_path):
    write_file(tmp_path, None, None, None, lines=["0 1.8 0 0 0 1.8 0\n"] * 20 + ["1e-9 1.8 x 0 0 1.8 0\n"])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "not numeric" in result.stderr


def test_wrong_probe_fails(tmp_path):
    columns = write_margin.COLUMNS[:3] + ["v(wl0_0)"] + write_margin.COLUMNS[4:]
    write_file(tmp_path, None, None, None, columns=columns, lines=["0 1.8 0 0 0 1.8\n"] * 20)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "columns are" in result.stderr


def test_missing_clock_edge_fails(tmp_path):
    path = write_file(tmp_path, wordline(RISE, FALL), node(0.0, []), node(VDD, []))
    with open(path) as handle:
        lines = handle.readlines()
    cut = int(round(7e-9 / STEP)) + 1
    with open(path, "w") as handle:
        handle.writelines(lines[:cut])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "clock edges" in result.stderr


@pytest.mark.parametrize("restart, ends_at", [(700e-12, "precharge"), (1.2e-9, "wordline")])
def test_precharge_turning_on_first_ends_the_margin(tmp_path, restart, ends_at):
    q = node(0.0, [EDGES[0] + 500e-12, EDGES[1] + 400e-12, EDGES[2] + 600e-12])
    qb = node(VDD, [EDGES[0] + 500e-12, EDGES[1] + 500e-12, EDGES[2] + 450e-12])
    write_file(tmp_path, wordline(RISE, FALL), q, qb, pre=precharge(restart))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # pre_b falls through 90 % 5 ps into its 50 ps fall
    if ends_at == "precharge":
        expected = (restart + 5e-12 - 620e-12) * 1e12
    else:
        expected = (FALL[2] + 10e-12 - EDGES[2] - 620e-12) * 1e12
    assert values["margin_1_ps"] == pytest.approx(expected, abs=0.5)
    assert ends_at in result.stdout


def test_precharge_that_never_ends_fails(tmp_path):
    q = node(0.0, [EDGES[0] + 500e-12, EDGES[1] + 400e-12, EDGES[2] + 600e-12])
    qb = node(VDD, [EDGES[0] + 500e-12, EDGES[1] + 500e-12, EDGES[2] + 450e-12])
    write_file(tmp_path, wordline(RISE, FALL), q, qb, pre=[(0.0, 0.0), (STOP, 0.0)])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "precharge never ends" in result.stderr
