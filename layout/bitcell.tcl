# ==============================================================================
# bitcell.tcl -- 6T bitcell layout, logic rules
# ==============================================================================
# Run from build/layout. The cell abuts its neighbours at a pitch of
# 2.42 x 4.62 um and is mirrored about its top and bottom edges, where the
# vdd and vss rails and their taps lie. The nwell runs 0.18 um past the
# sides and the top, so that the cell alone passes the well rules.

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] array_draw.tcl]

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

set gate_qb 1.92
set node_qb [expr {$gate_qb - 0.22}]
set rail_qb [expr {$gate_qb + 0.22}]

set y_cross_q  2.91
set y_cross_qb 3.30
set x_cross_q  [expr {$gate_q + 0.45}]
set x_cross_qb [expr {$gate_qb - 0.45}]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Search only the build folder, and start from empty cells whatever an
# earlier run left there. The kit's SRAM library on the default path holds
# cells with names like these.
path search .
cellname create bitcell
load bitcell -silent
box values 0 0 0 0

set bare {guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}

device_cell bitcell_access nfet_01v8 w 0.42 l 0.15 nf 1 diffcov 50 {*}$bare
device_cell bitcell_driver nfet_01v8 w 1.05 l 0.15 nf 1 {*}$bare
device_cell bitcell_pullup pfet_01v8 w 0.42 l 0.15 nf 1 {*}$bare

load bitcell -silent
place bitcell_access access_q  $node_q  $y_wl 90
place bitcell_access access_qb $node_qb $y_wl 90
place bitcell_driver driver_q  $gate_q  $y_driver
place bitcell_driver driver_qb $gate_qb $y_driver
place bitcell_pullup pullup_q  $gate_q  $y_pullup
place bitcell_pullup pullup_qb $gate_qb $y_pullup

# ------------------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------------------

rect nwell -0.18 3.30 [expr {$width + 0.18}] [expr {$height + 0.18}]
rect psubdiff 0 0 $width 0.305
rect nsubdiff 0 [expr {$height - 0.305}] $width $height
rect li 0 0 $width 0.30
rect li 0 [expr {$height - 0.30}] $width $height
rect metal1 0 0 $width 0.30
rect metal1 0 [expr {$height - 0.30}] $width $height

# Tap contacts sit 0.18 um in from the edge, so that those of a mirrored
# neighbour keep their spacing.
foreach x [list $rail_q $middle $rail_qb] {
    square psubdiffcont $x 0.18 0.17
    square mcon $x 0.18 0.17
    square nsubdiffcont $x [expr {$height - 0.18}] 0.17
    square mcon $x [expr {$height - 0.18}] 0.17
}

# ------------------------------------------------------------------------------
# Sources to the rails
# ------------------------------------------------------------------------------

foreach x [list $rail_q $rail_qb] {
    rect li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $y_driver
    rect li [expr {$x - 0.085}] $y_pullup [expr {$x + 0.085}] $height
}

# ------------------------------------------------------------------------------
# Storage nodes
# ------------------------------------------------------------------------------

foreach x [list $node_q $node_qb] {
    rect li [expr {$x - 0.085}] [expr {$y_wl + 0.135}] [expr {$x + 0.085}] $y_pullup
}

# gate poly of each inverter
foreach x [list $gate_q $gate_qb] {
    rect poly [expr {$x - 0.075}] [expr {$y_driver + 0.525}] \
        [expr {$x + 0.075}] [expr {$y_pullup - 0.21}]
}

# Cross-coupling runs in poly under the other node's li, so each node
# needs one poly contact and no metal. The two runs sit 0.39 um apart with
# their thin parts facing, which keeps the pads 0.21 um apart corner to corner.
rect poly [expr {$x_cross_q - 0.165}] [expr {$y_cross_q - 0.135}] \
    [expr {$x_cross_q + 0.165}] [expr {$y_cross_q + 0.135}]
rect poly $x_cross_q [expr {$y_cross_q - 0.135}] \
    [expr {$gate_qb + 0.075}] [expr {$y_cross_q + 0.015}]
square polycont $x_cross_q $y_cross_q 0.17
rect li [expr {$node_q - 0.085}] [expr {$y_cross_q - 0.085}] \
    [expr {$x_cross_q + 0.165}] [expr {$y_cross_q + 0.085}]

rect poly [expr {$x_cross_qb - 0.165}] [expr {$y_cross_qb - 0.135}] \
    [expr {$x_cross_qb + 0.165}] [expr {$y_cross_qb + 0.135}]
rect poly [expr {$gate_q - 0.075}] [expr {$y_cross_qb - 0.015}] \
    $x_cross_qb [expr {$y_cross_qb + 0.135}]
square polycont $x_cross_qb $y_cross_qb 0.17
rect li [expr {$x_cross_qb - 0.165}] [expr {$y_cross_qb - 0.085}] \
    [expr {$node_qb + 0.085}] [expr {$y_cross_qb + 0.085}]

# ------------------------------------------------------------------------------
# Wordline
# ------------------------------------------------------------------------------

rect poly 0 [expr {$y_wl - 0.075}] $width [expr {$y_wl + 0.075}]
rect poly [expr {$middle - 0.135}] [expr {$y_wl - 0.045}] \
    [expr {$middle + 0.135}] 1.325
square polycont $middle 1.16 0.17
rect li [expr {$middle - 0.085}] 0.995 [expr {$middle + 0.085}] 1.325
square mcon $middle 1.16 0.17
rect metal1 0 1.04 $width 1.28

# ------------------------------------------------------------------------------
# Bitlines
# ------------------------------------------------------------------------------

set y_bit [expr {$y_wl - 0.22}]
foreach x [list $node_q $node_qb] {
    square mcon $x $y_bit 0.17
    rect metal1 [expr {$x - 0.13}] [expr {$y_bit - 0.16}] \
        [expr {$x + 0.13}] [expr {$y_bit + 0.16}]
    square via1 $x $y_bit 0.26
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $height
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

port_label bl  metal2 [expr {$node_q - 0.13}] 2.0 [expr {$node_q + 0.13}] 2.2 1
port_label blb metal2 [expr {$node_qb - 0.13}] 2.0 [expr {$node_qb + 0.13}] 2.2 2
port_label wl  metal1 0.1 1.04 0.3 1.28 3
port_label vdd metal1 0.1 [expr {$height - 0.28}] 0.3 $height 4
port_label vss metal1 0.1 0 0.3 0.28 5

# ------------------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------------------

select top cell
drc check
drc catchup
puts "bitcell: [drc list count total] DRC errors"
puts [drc listall why]
writeall force bitcell bitcell_access bitcell_driver bitcell_pullup
quit -noprompt
