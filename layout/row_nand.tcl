# ==============================================================================
# row_nand.tcl -- row NAND without inverter, load of the dummy clock
# ==============================================================================

source [file join [file dirname [info script]] decode_draw.tcl]

set cell  row_nand
set width 3.08

path search .
cellname create $cell
load $cell -silent
drc off
snap internal

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

rails $width
nand_gate 1.0 0.84
mcon [column 4] $y_i

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin pl    metal1 0 [expr {$y_b - 0.13}] 0.26 [expr {$y_b + 0.13}]
pin pclk  metal1 0 [expr {$y_a - 0.13}] 0.26 [expr {$y_a + 0.13}]
pin row_b metal1 [expr {[column 4] - 0.145}] [expr {$y_i - 0.145}] \
    [expr {[column 4] + 0.145}] [expr {$y_i + 0.145}]
pin vdd   metal1 0 [expr {$row_height - 0.48}] $width $row_height
pin vss   metal1 0 0 $width 0.48

finish $cell
