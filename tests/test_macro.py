# ==============================================================================
# test_macro.py -- hand-written macro netlists are sound
# ==============================================================================

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROWS = 16


def instances(path, cell):
    text = (ROOT / "macro" / path).read_text().replace("\n+", " ")
    return [line.split() for line in text.splitlines()
            if line[:1] in ("X", "x") and line.split()[-1] == cell]


def test_column_places_one_bitcell_on_each_wordline():
    cells = instances("column.sp", "bitcell")
    assert len(cells) == ROWS
    assert sorted(cell[3] for cell in cells) == sorted(f"wl{row}" for row in range(ROWS))
    for cell in cells:
        assert cell[1:3] == ["bl", "blb"] and cell[4:6] == ["vdd", "vss"]


def test_slice_has_four_columns_on_their_own_bitlines():
    columns = instances("slice.sp", "column")
    assert len(columns) == 4
    for index, column in enumerate(columns):
        assert column[1:3] == [f"bl{index}", f"blb{index}"]
        assert column[3:3 + ROWS] == [f"wl{row}" for row in range(ROWS)]


def test_top_drives_every_wordline_once_and_each_slice_its_own_segment():
    rows = instances("periphery.sp", "wordline")
    drivers = {row[1]: row[3:7] for row in rows}
    for row in range(ROWS):
        assert drivers[f"row{row}"] == [f"wl{row}_{segment}" for segment in range(4)]
    slices = instances("poise_sram.sp", "slice")
    assert len(slices) == 4
    for index, slice_ in enumerate(slices):
        assert slice_[1:1 + ROWS] == [f"wl{row}_{index}" for row in range(ROWS)]
        assert slice_[-6] == f"dq{index}" and slice_[-4] == f"q{index}"


def test_no_multiplier_on_own_subcircuits():
    for path in list((ROOT / "macro").glob("*.sp")) + list((ROOT / "cells").glob("*.spice")):
        for line in path.read_text().splitlines():
            if line.startswith(("X", "x")):
                assert not re.search(r"\bm\s*=", line), f"{path.name}: {line}"


def test_every_own_mosfet_has_junction_geometry():
    for path in (ROOT / "cells").glob("*.spice"):
        for line in path.read_text().splitlines():
            if "sky130_fd_pr__" in line and not line.startswith("*"):
                for key in ("ad=", "as=", "pd=", "ps="):
                    assert key in line, f"{path.name}: {line}"
