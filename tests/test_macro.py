# ==============================================================================
# test_macro.py -- generated top-level netlists are current and sound
# ==============================================================================

import re
from pathlib import Path

import gen_macro

ROOT = Path(__file__).resolve().parent.parent


def test_committed_netlists_are_current(tmp_path):
    gen_macro.main(tmp_path)
    for name in ("slice.sp", "poise_sram.sp"):
        assert (tmp_path / "macro" / name).read_text() == (ROOT / "macro" / name).read_text(), name


def test_every_bitcell_instance_is_placed_once():
    slice_text = (ROOT / "macro" / "slice.sp").read_text()
    cells = re.findall(r"^Xcell(\d+)_(\d+) bl(\d) blb(\d) wl(\d+) ", slice_text, re.M)
    assert len(cells) == 64
    assert {(int(r), int(c)) for r, c, *_ in cells} == {(r, c) for r in range(16) for c in range(4)}
    for row, column, bl, blb, wl in cells:
        assert bl == blb == column and wl == row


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
