#!/usr/bin/env bash
# ==============================================================================
# netlist_bitcell.sh -- bitcell SPICE netlist from the xschem schematic
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT must point at the sky130 kit}"
rcfile=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
outdir=$root/build/xschem
netlist=$outdir/bitcell.spice

# xschem stops without a user folder, even in batch mode
mkdir -p "${HOME:?HOME is not set}/.xschem" "$outdir"
rm -f "$netlist"

# netlist as a subcircuit
# A non-zero exit from xschem means a netlist warning, such as pins of the
# schematic and the symbol that differ in name or direction.
status=0
xschem -n -s -q -x --rcfile "$rcfile" \
    --tcl 'set undo_type memory; set top_is_subckt 1' \
    -o "$outdir" -N bitcell.spice "$root/cells/bitcell.sch" || status=$?
if [ "$status" -ne 0 ]; then
    echo "netlist_bitcell: xschem exited with $status" >&2
    exit 1
fi

# checks
if [ ! -s "$netlist" ]; then
    echo "netlist_bitcell: $netlist is missing or empty" >&2
    exit 1
fi
if ! grep -qi '^\.subckt bitcell bl blb wl vdd vss *$' "$netlist" \
   || [ "$(grep -ci '^\.ends' "$netlist")" -ne 1 ]; then
    echo "netlist_bitcell: no .subckt bitcell bl blb wl vdd vss ... .ends in $netlist" >&2
    exit 1
fi
if grep -qiE '^\.(end|include|lib)([[:space:]]|$)' "$netlist"; then
    echo "netlist_bitcell: $netlist holds .end, .include or .lib" >&2
    exit 1
fi

# devices outside the subcircuit
outside=$(awk 'tolower($1) == ".subckt" { inside = 1; next }
               tolower($1) == ".ends"   { inside = 0; next }
               !inside && $0 !~ /^[*+]/ && NF > 0' "$netlist")
if [ -n "$outside" ]; then
    echo "netlist_bitcell: lines outside the subcircuit in $netlist:" >&2
    echo "$outside" >&2
    exit 1
fi

echo "netlist_bitcell: wrote $netlist"
