# ==============================================================================
# test_logic_memory.py -- macro model and case file of the logic bench
# ==============================================================================

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import logic  # noqa: E402
from trim_cases import build_cases  # noqa: E402
from memory_model import (CaseFileError, Die, MacroMemory, checkerboard,  # noqa: E402
                          expected_result, failing_words, read_case_file, read_word)

DV_V = (0.215, 0.343, 1.10, 1.55)
ZERO_WORD = 0
ONE_WORD = 1


def write_case(tmp_path, text):
    path = tmp_path / "case.json"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Failure law
# ------------------------------------------------------------------------------
def test_checkerboard():
    assert [checkerboard(word) for word in (0, 1, 4, 5, 37, 63)] == [0, 15, 15, 0, 0, 0]


def test_offset_above_dv_fails_stored_zero_only():
    dv = 0.1
    die = Die.nominal().with_offset(0, dv * 1.001)
    assert read_word(die, dv, ZERO_WORD, 0b0000) == 0b0001
    assert read_word(die, dv, ONE_WORD, 0b1111) == 0b1111


def test_offset_below_minus_dv_fails_stored_one_only():
    dv = 0.1
    die = Die.nominal().with_offset(3, -dv * 1.001)
    assert read_word(die, dv, ONE_WORD, 0b1111) == 0b0111
    assert read_word(die, dv, ZERO_WORD, 0b0000) == 0b0000


def test_offset_just_below_dv_passes():
    dv = 0.1
    die = Die.nominal().with_offset(2, dv * 0.999)
    assert failing_words(die, dv) == []


def test_weak_cell_fails_alone():
    dv = 0.2
    die = Die.nominal().with_offset(1, 0.06).with_factor(37, 1, 0.25)
    assert failing_words(die, dv) == [37]
    assert failing_words(die, 2 * dv) == []


def test_expected_result():
    nominal = Die.nominal()
    assert expected_result(nominal, DV_V) == (1, False)
    assert expected_result(nominal.with_offset(0, 0.3), DV_V) == (2, False)
    assert expected_result(nominal.with_offset(0, -1.3), DV_V) == (3, False)
    assert expected_result(nominal.with_offset(0, 1.6), DV_V) == (3, True)


def test_random_die_repeats_with_seed():
    first, second = Die.random(7), Die.random(7)
    assert np.array_equal(first.offsets, second.offsets)
    assert np.array_equal(first.factors, second.factors)
    assert not np.array_equal(first.offsets, Die.random(8).offsets)


def test_die_rejects_bad_factor():
    with pytest.raises(ValueError):
        Die.nominal().with_factor(0, 0, 0.0)


# ------------------------------------------------------------------------------
# Macro memory
# ------------------------------------------------------------------------------
def test_memory_reads_unwritten_word_as_unknown():
    memory = MacroMemory(Die.nominal(), DV_V)
    assert memory.read(5, 0) is None


def test_memory_records_wrong_read():
    memory = MacroMemory(Die.nominal().with_offset(0, 0.3), DV_V)
    memory.write(0, 0b0000, 0)
    memory.write(1, 0b1111, 0)
    assert memory.read(0, 0) == 0b0001
    assert memory.read(1, 0) == 0b1111
    assert memory.read(0, 1) == 0b0000
    assert memory.wrong_reads == [(2, 0, 0)]
    assert [access.kind for access in memory.accesses] == ["write", "write", "read", "read", "read"]



def test_floating_outputs_read_unknown_and_fail():
    die = Die.nominal().with_floating({1})
    memory = MacroMemory(die, DV_V)
    memory.write(0, 0b0000, 1)
    assert memory.read(0, 1) is None
    assert memory.read(0, 2) == 0b0000
    assert memory.wrong_reads == [(1, 1, 0)]
    assert expected_result(die, DV_V) == (1, False)
    assert expected_result(Die.nominal().with_floating({0, 1}), DV_V) == (3, False)
    assert expected_result(Die.nominal().with_floating(range(4)), DV_V) == (3, True)


def test_floating_codes_outside_range_raise():
    with pytest.raises(ValueError):
        Die.nominal().with_floating({4})


def test_floating_survives_offset_and_factor():
    die = Die.nominal().with_floating({0}).with_offset(2, 0.01).with_factor(3, 1, 0.9)
    assert die.floating == frozenset({0})

# ------------------------------------------------------------------------------
# Case file
# ------------------------------------------------------------------------------
def test_case_file_reads(tmp_path):
    path = write_case(tmp_path, json.dumps({"corner": "ss_cold", "dv_v": list(DV_V), "note": "x"}))
    case_file = read_case_file(path)
    assert case_file.corner == "ss_cold"
    assert case_file.dv_v == DV_V


def test_repository_case_file_reads():
    case_file = read_case_file(ROOT / "tests" / "cases" / "model_ss_cold.json")
    assert case_file.corner == "ss_cold"


@pytest.mark.parametrize("text", [
    "",
    '{"corner": "ss_cold", "dv_v": [0.1, 0.2',
    "[0.1, 0.2, 0.3, 0.4]",
    '{"dv_v": [0.1, 0.2, 0.3, 0.4]}',
    '{"corner": "ss_cold"}',
    '{"corner": "ss_cold", "dv_v": [0.1, 0.2, 0.3]}',
    '{"corner": "ss_cold", "dv_v": [0.1, 0.2, "0.3", 0.4]}',
    '{"corner": "ss_cold", "dv_v": [0.1, 0.2, true, 0.4]}',
    '{"corner": "ss_cold", "dv_v": [0.1, 0.2, NaN, 0.4]}',
    '{"corner": "ss_cold", "dv_v": [0.0, 0.2, 0.3, 0.4]}',
    '{"corner": "ss_cold", "dv_v": [0.1, 0.3, 0.2, 0.4]}',
])
def test_bad_case_file_raises(tmp_path, text):
    with pytest.raises(CaseFileError):
        read_case_file(write_case(tmp_path, text))


def test_missing_case_file_raises(tmp_path):
    with pytest.raises(CaseFileError):
        read_case_file(tmp_path / "absent.json")


@pytest.mark.parametrize("dv_v", [DV_V, (0.02, 0.05, 0.09, 0.2), (0.3, 0.31, 0.32, 0.33)])
def test_directed_cases_hold_for_rising_dv(dv_v):
    names = [case.name for case in build_cases(dv_v)]
    assert "no_pass" in names and len(names) == len(set(names))


# ------------------------------------------------------------------------------
# Result files
# ------------------------------------------------------------------------------
RESET_LINES = "\n".join(f"port {name} known" for name in logic.PORTS)


def test_reset_output_counts_unknown_ports():
    text = RESET_LINES.replace("port addr known", "port addr unknown") + "\nunknown_ports = 1\n"
    assert logic.parse_reset(text) == 1


@pytest.mark.parametrize("text", [
    "",
    RESET_LINES,
    RESET_LINES + "\nunknown_ports = 2\n",
    RESET_LINES.replace("port busy known\n", "") + "\nunknown_ports = 0\n",
])
def test_bad_reset_output_raises(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


def test_garbled_case_record_raises(tmp_path):
    record = tmp_path / "cases.jsonl"
    record.write_text('{"case": "first_pass_0", "results": [], "checks": [\n')
    with pytest.raises(logic.BenchError):
        logic.count_failures(record, ["first_pass_0"], 1, 0)


def test_case_record_counts_failed_checks(tmp_path):
    record = tmp_path / "cases.jsonl"
    checks = [{"name": "kept code", "passed": False, "detail": "code 0, expected 1"},
              {"name": "handshake", "passed": True, "detail": ""}]
    entry = {"case": "first_pass_0", "results": [], "checks": checks}
    record.write_text(json.dumps(entry) + "\n")
    assert logic.count_failures(record, ["first_pass_0"], 1, 1) == 1
    with pytest.raises(logic.BenchError):
        logic.count_failures(record, ["first_pass_0", "no_pass"], 2, 1)
