#!/usr/bin/env python3
# ==============================================================================
# split_energy.py -- energy deck with one supply per block
# ==============================================================================
"""Write build/split/: the macro with each block on a supply of its own, the
energy deck around it, and a configuration for `signoff sim`.

The files are generated from macro/poise_sram.sp, cells/control.spice,
benches/energy.sp and signoff/sram.toml, so the split always follows the
macro that the energy row judges.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Groups, by instance name
# ------------------------------------------------------------------------------
# Parts of the read-energy budget (architecture, section 5.3). The first match
# wins.

TOP_GROUPS = [
    ("decoder",  r"Xdecoder"),
    ("replica",  r"Xedge"),
    ("drivers",  r"X(row|dummy_row|sense_enable|skew|pad)"),
]

CONTROL_GROUPS = [
    ("registers", r"X(reg_|cycle)"),
    ("kill",      r"X(kill|sel|[NP](ke|a[32]|hold|dl\d|kld|skl|skd))"),
    ("clocking",  r"X"),
]

SLICE_GROUPS = [
    ("bitlines", r"Xcolumn"),
    ("io",       r"Xio$"),
]

IO_GROUPS = [
    ("bitlines", r"X(mux|input)"),
    ("write",    r"Xwrite"),
    ("sense",    r"Xsense"),
    ("buffers",  r"Xbuffer"),
    ("output",   r"Xout"),
]

GROUPS = [name for name, _ in IO_GROUPS + TOP_GROUPS + CONTROL_GROUPS]


def group_of(name, table):
    for group, pattern in table:
        if re.match(pattern, name):
            return group
    raise ValueError(f"no supply group for instance {name}")


def statements(text):
    """Join continuation lines, so that each statement is one line."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def replace_supply(line, supply):
    return re.sub(r"(?<=\s)vdd(?=\s|$)", supply, line)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def split_subckt(text, name, table, keep_others=False):
    """The subcircuit name of text, renamed name_split, with one supply port
    for each group of table in place of vdd. With keep_others, the file's
    other subcircuits follow as they are."""
    supplies = " ".join(f"vdd_{group}" for group, _ in table)
    out = []
    inside = False
    for line in statements(text):
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
            line = replace_supply(line.replace(f".subckt {name} ", f".subckt {name}_split "),
                                  supplies)
        elif words[:2] == [".ends", name]:
            inside = False
            out.append(f".ends {name}_split")
            continue
        if not inside:
            if keep_others and line[:1] not in ("*", "") and not line.startswith(".include"):
                out.append(line)
            continue
        if line[:1] in ("X", "x"):
            instance = line.split()[0]
            line = replace_supply(line, f"vdd_{group_of(instance, table)}")
        out.append(line)
    return out


def split_periphery(text):
    control_supplies = " ".join(f"vdd_{name}" for name, _ in CONTROL_GROUPS)
    table = [("control", r"Xcontrol$")] + TOP_GROUPS
    out = []
    for line in split_subckt(text, "periphery", table):
        if line.startswith(".subckt periphery_split "):
            line = line.replace("vdd_control", control_supplies)
        elif line.startswith("Xcontrol "):
            line = line.replace("vdd_control", control_supplies)
            line = re.sub(r"\scontrol$", " control_split", line)
        out.append(line)
    return out


def split_slice(text):
    """The slice with its own supplies: the columns on the bitline supply and
    the slice_io groups passed down."""
    io_supplies = " ".join(f"vdd_{name}" for name, _ in IO_GROUPS)
    out = []
    for line in split_subckt(text, "slice", SLICE_GROUPS):
        if line.startswith(".subckt slice_split "):
            line = line.replace("vdd_bitlines vdd_io", io_supplies)
        elif line.startswith("Xio "):
            line = line.replace("vdd_io", io_supplies)
            line = re.sub(r"\sslice_io$", " slice_io_split", line)
        out.append(line)
    return out


def split_top(text):
    all_supplies = " ".join(f"vdd_{name}" for name in GROUPS)
    periphery_supplies = " ".join(f"vdd_{name}" for name, _ in CONTROL_GROUPS + TOP_GROUPS)
    slice_supplies = " ".join(f"vdd_{name}" for name, _ in IO_GROUPS)
    out = []
    for line in statements(text):
        if line.lower().startswith(".subckt poise_sram "):
            line = replace_supply(line.replace(".subckt poise_sram ", ".subckt poise_sram_split "),
                                  all_supplies)
        elif line.lower().startswith(".ends"):
            line = ".ends poise_sram_split"
        elif line.startswith("Xperiphery "):
            line = replace_supply(line, periphery_supplies)
            line = re.sub(r"\speriphery$", " periphery_split", line)
        elif line.startswith("Xslice"):
            line = replace_supply(line, slice_supplies)
            line = re.sub(r"\sslice$", " slice_split", line)
        out.append(line)
    return out


# ------------------------------------------------------------------------------
# Deck and configuration
# ------------------------------------------------------------------------------

def split_deck(text):
    supplies = " ".join(f"vdd_{name}" for name in GROUPS)
    out = []
    for line in text.splitlines():
        if line.startswith(".include macro/poise_sram.sp"):
            line = ".include build/split/poise_sram_split.sp"
        elif line.startswith("xsram "):
            if not line.endswith(" vdd 0 poise_sram"):
                raise ValueError("energy deck: macro instance not in the expected form")
            line = line[: -len(" vdd 0 poise_sram")] + f" {supplies} 0 poise_sram_split"
        elif line.startswith(".save "):
            line += " " + " ".join(f"i(vdd_{name})" for name in GROUPS)
        elif line.startswith("vdrv "):
            out.append(line)
            for name in GROUPS:
                out.append(f"vdd_{name} vdd_{name} 0 pwl(0 0 2n {{vdd}})")
            continue
        elif line.startswith("meas tran charge "):
            for name in GROUPS:
                out.append(line.replace("charge", f"charge_{name}", 1)
                               .replace("i(vdd)", f"i(vdd_{name})"))
            continue
        elif line.startswith("let energy_pj"):
            total = " + ".join(f"charge_{name}" for name in GROUPS)
            for name in GROUPS:
                out.append(f"let split_{name}_pj = -charge_{name} * supply * 1e12 / 8")
                out.append(f'echo "split_{name}_pj = $&split_{name}_pj"')
            line = f"let energy_pj = -({total}) * supply * 1e12 / 8"
        out.append(line)
    if sum(line.startswith("let split_") for line in out) != len(GROUPS):
        raise ValueError("energy deck: charge measure not found")
    return out


def split_config(text):
    keep = []
    for block in re.split(r"\n(?=\[)", text):
        if block.startswith(("[[bench]]", "[[spec]]", "[[fault]]", "[[goal]]")):
            continue
        keep.append(block)
    keep.append('[[bench]]\nname    = "energy_split"\ndeck    = "build/split/energy_split.sp"\n'
                'minutes = 20\n')
    return "\n".join(keep)


def main(out):
    out.mkdir(parents=True, exist_ok=True)
    note = "* Generated by tools/split_energy.py from the macro; not for editing.\n"
    # The control's own gates come along, because no bench cell brings them.
    control = split_subckt((ROOT / "cells" / "control.spice").read_text(),
                           "control", CONTROL_GROUPS, keep_others=True)
    slice_text = (ROOT / "macro" / "slice.sp").read_text()
    io = split_subckt(slice_text, "slice_io", IO_GROUPS)
    slice_ = split_slice(slice_text)
    periphery = split_periphery((ROOT / "macro" / "periphery.sp").read_text())
    top = split_top((ROOT / "macro" / "poise_sram.sp").read_text())
    (out / "poise_sram_split.sp").write_text(
        note + "\n".join(control) + "\n\n" + "\n".join(slice_) + "\n\n"
        + "\n".join(io) + "\n\n" + "\n".join(periphery) + "\n\n" + "\n".join(top) + "\n")
    deck = split_deck((ROOT / "benches" / "energy.sp").read_text())
    deck.insert(1, note.rstrip())
    (out / "energy_split.sp").write_text("\n".join(deck) + "\n")
    (out / "split.toml").write_text(
        "# Generated by tools/split_energy.py from signoff/sram.toml\n"
        + split_config((ROOT / "signoff" / "sram.toml").read_text()))
    print(f"split_energy: wrote {out}")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "split")
