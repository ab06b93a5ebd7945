# ==============================================================================
# row_and.tcl -- row AND of the decoder, one a row
# ==============================================================================

source [file join [file dirname [info script]] decode_draw.tcl]

set cell  row_and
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
nand_gate 1.0 0.84
inverter_after 0.84 0.84 $width

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin pl   metal1 0 [expr {$y_b - 0.13}] 0.26 [expr {$y_b + 0.13}]
pin pclk metal1 0 [expr {$y_a - 0.13}] 0.26 [expr {$y_a + 0.13}]
pin row  metal1 [expr {$width - 0.26}] [expr {$y_out - 0.13}] $width [expr {$y_out + 0.13}]
pin vdd  metal1 0 [expr {$row_height - 0.48}] $width $row_height
pin vss  metal1 0 0 $width 0.48

finish $cell
