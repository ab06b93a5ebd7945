# ==============================================================================
# predecode_line.tcl -- static predecode AND of a5 and a4
# ==============================================================================

source [file join [file dirname [info script]] decode_draw.tcl]

set cell  predecode_line
set width 4.84

path search .
cellname create $cell
load $cell -silent
drc off
snap internal

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

rails $width
nand_gate 0.84 0.42
inverter_after 0.64 0.63 $width

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin b   metal1 0 [expr {$y_b - 0.13}] 0.26 [expr {$y_b + 0.13}]
pin a   metal1 0 [expr {$y_a - 0.13}] 0.26 [expr {$y_a + 0.13}]
pin pl  metal1 [expr {$width - 0.26}] [expr {$y_out - 0.13}] $width [expr {$y_out + 0.13}]
pin vdd metal1 0 [expr {$row_height - 0.48}] $width $row_height
pin vss metal1 0 0 $width 0.48

finish $cell
