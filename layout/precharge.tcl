# ==============================================================================
# precharge.tcl -- bitline precharge and equalizer, one column
# ==============================================================================

set cell precharge

source [file join [file dirname [info script]] column_draw.tcl]

cellname create $cell
load $cell
drc off
units internal
snap internal

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

set width    2.42
set height   3.80
set bl       0.72
set blb      1.70
set middle   1.21

set pull_y1  0.80
set pull_y2  1.80
set equal_y1 2.20
set equal_y2 2.62
set y_bar    1.93
set y_via    2.00
set y_pre    2.95

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# pull-ups XMP1 and XMP2 share their vdd contact
chain pdiff pdiffc $pull_y1 $pull_y2 [list $bl $middle $blb] \
    [list [expr {($bl + $middle) / 2.0}] [expr {($middle + $blb) / 2.0}]]

# equalizer XMP3
chain pdiff pdiffc $equal_y1 $equal_y2 [list $bl $blb] [list $middle]

# all three gates meet on one poly bar
rect poly 0.89 $y_bar 1.53 [expr {$y_bar + 0.15}]
gate_to_pad $middle $equal_y2 $middle $y_pre

# ------------------------------------------------------------------------------
# Rails and well
# ------------------------------------------------------------------------------

set y_tap [edge_rail 0 $width 0 bottom nsd nsc]
vertical li $middle $y_tap $pull_y1 0.17
rect nwell 0 0 $width 3.05

# The vss rail carries no tap. The array's row 0 taps the substrate on the
# same rail, and a tap here would sit 0.07 um from the amplifier's own in
# the mirrored copy.
rect metal1 0 [expr {$height - 0.48}] $width $height

# ------------------------------------------------------------------------------
# Bitlines and pre_b
# ------------------------------------------------------------------------------

foreach x [list $bl $blb] {
    vertical li $x [expr {$pull_y1 - 0.02}] [expr {$equal_y2 + 0.02}] 0.17
    li_to_metal2 $x $y_via
    vertical metal2 $x 0 $height
}

via1_at $middle $y_pre
via2_at $middle $y_pre
track3 $y_pre 0 $width

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

port bl    metal2 [expr {$bl - 0.13}]  [expr {$height - 0.30}] [expr {$bl + 0.13}]  $height
port blb   metal2 [expr {$blb - 0.13}] [expr {$height - 0.30}] [expr {$blb + 0.13}] $height
port pre_b metal3 0.05 [expr {$y_pre - 0.17}] 0.35 [expr {$y_pre + 0.17}]
port vdd   metal1 0.05 0 0.35 0.48

check_and_write $cell
quit -noprompt
