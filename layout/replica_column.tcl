# ==============================================================================
# replica_column.tcl -- dummy bitline, replica cells and trim decode
# ==============================================================================
# Run from build/layout after bitcell.tcl. Column 0 holds the replica
# half-cells at the bottom and held-off bitcells above them, and the upper
# part of column 1 nine more held-off bitcells, all at the bitcell's pitch.
# The dummy bitline runs up column 0 and down into column 1. The trim decode
# and the pull-up of the far bitline lie below the columns.

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] array_draw.tcl]

# li, contact to metal 1 and via to metal 2, stacked
proc via_stack {x y} {
    square mcon $x $y 0.17
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

# ------------------------------------------------------------------------------
# Replica gate contact
# ------------------------------------------------------------------------------

set y_gate   3.30
set x_gate   1.47

# ------------------------------------------------------------------------------
# Replica half-cell
# ------------------------------------------------------------------------------
# The read half of a bitcell. Its driver and pull-up gate ends in a poly
# contact at (x_gate, y_gate), which the column ties to a decode output.

# Search only the build folder, and start from empty cells whatever an
# earlier run left there. The kit's SRAM library on the default path holds a
# replica_column of its own.
path search .
load bitcell -silent
cellname create replica_column
cellname create replica_cell
load replica_cell -silent
box values 0 0 0 0

place bitcell_access access $node_q $y_wl 90
place bitcell_driver driver $gate_q $y_driver
place bitcell_pullup pullup $gate_q $y_pullup

# wells and taps
rect nwell -0.18 3.30 [expr {$width + 0.18}] [expr {$height + 0.18}]
rect psubdiff 0 0 $width 0.305
rect nsubdiff 0 [expr {$height - 0.305}] $width $height
rect li 0 0 $width 0.30
rect li 0 [expr {$height - 0.30}] $width $height
rect metal1 0 0 $width 0.30
rect metal1 0 [expr {$height - 0.30}] $width $height
foreach x [list $rail_q $middle 2.14] {
    square psubdiffcont $x 0.18 0.17
    square mcon $x 0.18 0.17
    square nsubdiffcont $x [expr {$height - 0.18}] 0.17
    square mcon $x [expr {$height - 0.18}] 0.17
}

# sources and storage node
rect li [expr {$rail_q - 0.085}] 0 [expr {$rail_q + 0.085}] $y_driver
rect li [expr {$rail_q - 0.085}] $y_pullup [expr {$rail_q + 0.085}] $height
rect li [expr {$node_q - 0.085}] [expr {$y_wl + 0.135}] [expr {$node_q + 0.085}] $y_pullup

# inverter gate and its contact
rect poly [expr {$gate_q - 0.075}] [expr {$y_driver + 0.525}] \
    [expr {$gate_q + 0.075}] [expr {$y_pullup - 0.21}]
rect poly [expr {$x_gate - 0.165}] [expr {$y_gate - 0.135}] \
    [expr {$x_gate + 0.165}] [expr {$y_gate + 0.135}]
rect poly [expr {$gate_q - 0.075}] [expr {$y_gate - 0.015}] \
    $x_gate [expr {$y_gate + 0.135}]
square polycont $x_gate $y_gate 0.17
rect li [expr {$x_gate - 0.165}] [expr {$y_gate - 0.085}] \
    [expr {$x_gate + 0.165}] [expr {$y_gate + 0.085}]

# The wordline poly ends just past the access gate, and its contact sits
# under the dummy wordline riser, which runs outside the column to keep its
# coupling to the dummy bitline low. No metal 1 strap crosses the cell, so
# the column adds little wire to the dummy wordline.
rect poly -0.565 [expr {$y_wl - 0.075}] [expr {$node_q + 0.35}] [expr {$y_wl + 0.075}]
rect poly -0.565 [expr {$y_wl - 0.135}] -0.235 [expr {$y_wl + 0.135}]
square polycont -0.40 $y_wl 0.17
rect li -0.565 [expr {$y_wl - 0.085}] -0.235 [expr {$y_wl + 0.085}]
via_stack -0.40 $y_wl

# bitline
via_stack $node_q [expr {$y_wl - 0.22}]
rect metal2 [expr {$node_q - 0.13}] 0 [expr {$node_q + 0.13}] $height

# ------------------------------------------------------------------------------
# Trim decode and far-bitline pull-up, below the columns
# ------------------------------------------------------------------------------
# One row of devices with gates running from nfet to pfet, vss on top and vdd
# at the bottom, and five tracks on metal 1 between them.

load replica_column -silent
box values 0 0 0 0

set top      -1.00
set n_top    [expr {$top - 0.56}]
set track(trim1) [expr {$top - 1.70}]
set track(trim0) [expr {$top - 2.10}]
set track(en4)   [expr {$top - 2.50}]
set track(en5)   [expr {$top - 2.90}]
set track(en6)   [expr {$top - 3.30}]
set p_top    [expr {$top - 3.60}]
set bottom   [expr {$top - 5.84}]
set left     0.75
set right    6.95

set bare {guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
foreach {name type w} {
    decode_n042 nfet_01v8 0.42  decode_n084 nfet_01v8 0.84
    decode_p042 pfet_01v8 0.42  decode_p084 pfet_01v8 0.84
    decode_p168 pfet_01v8 1.68
} {
    device_cell $name $type w $w l 0.15 nf 1 {*}$bare
}
load replica_column -silent

# slot: gate x, nfet, pfet, gate net, left and right nets of each device
set slots {
    1.32 {XMN1 decode_n042 0.42} {XMP1 decode_p084 0.84} trim1 {vss en5} {vdd en5}
    2.32 {XMN3 decode_n084 0.84} {XMP3 decode_p084 0.84} trim0 {vss n1}  {vdd en4}
    3.32 {XMN2 decode_n084 0.84} {XMP2 decode_p084 0.84} trim1 {n1 en4}  {vdd en4}
    4.32 {XMN4 decode_n042 0.42} {XMP4 decode_p168 1.68} trim1 {vss en6} {vdd n2}
    5.32 {XMN5 decode_n042 0.42} {XMP5 decode_p168 1.68} trim0 {en6 vss} {n2 en6}
}

foreach {x nfet pfet gate nnets pnets} $slots {
    lassign $nfet nname ncell nw
    lassign $pfet pname pcell pw
    set n_mid [expr {$n_top - $nw / 2.0}]
    set p_mid [expr {$p_top - $pw / 2.0}]
    place $ncell $nname $x $n_mid
    place $pcell $pname $x $p_mid

    # gate from nfet to pfet, contact on its track
    rect poly [expr {$x - 0.075}] $p_top [expr {$x + 0.075}] [expr {$n_top - $nw}]
    set y $track($gate)
    rect poly [expr {$x - 0.385}] [expr {$y - 0.165}] $x [expr {$y + 0.165}]
    square polycont [expr {$x - 0.25}] $y 0.17
    rect li [expr {$x - 0.415}] [expr {$y - 0.085}] [expr {$x - 0.085}] [expr {$y + 0.085}]
    square mcon [expr {$x - 0.25}] $y 0.17

    # sources to the rails
    foreach side {0 1} sign {-1 1} {
        set xc [expr {$x + $sign * 0.22}]
        set x1 [expr {$xc - 0.085}]
        set x2 [expr {$xc + 0.085}]
        if {[lindex $nnets $side] eq "vss"} {
            rect li $x1 $n_mid $x2 $top
        }
        if {[lindex $pnets $side] eq "vdd"} {
            rect li $x1 $bottom $x2 $p_mid
        }
    }
}

# nodes between slots
set n_row [expr {$n_top - 0.42}]
set p_row [expr {$p_top - 0.42}]
rect li 2.455 [expr {$n_row - 0.085}] 3.185 [expr {$n_row + 0.085}]
rect li 4.455 [expr {$n_top - 0.295}] 5.185 [expr {$n_top - 0.125}]
rect li 4.455 [expr {$p_row - 0.085}] 5.185 [expr {$p_row + 0.085}]

# outputs onto their tracks
proc output {x from to net} {
    global track
    rect li [expr {$x - 0.085}] [expr {min($from, $to)}] [expr {$x + 0.085}] [expr {max($from, $to)}]
    square mcon $x $track($net) 0.17
}
output 1.54 [expr {$n_top - 0.21}] [expr {$p_top - 0.42}] en5
output 3.54 [expr {$n_top - 0.42}] [expr {$p_top - 0.42}] en4
output 2.54 [expr {$p_top - 0.42}] [expr {$track(en4) + 0.085}] en4
output 4.54 [expr {$n_top - 0.21}] [expr {$track(en6) - 0.085}] en6
output 5.54 [expr {$p_top - 0.84}] [expr {$track(en6) + 0.085}] en6

# tracks
foreach {net x1 x2} {trim1 0.10 4.30 trim0 0.10 5.30 en4 1.80 3.70 en5 1.35 1.80 en6 1.00 5.70} {
    rect metal1 $x1 [expr {$track($net) - 0.13}] $x2 [expr {$track($net) + 0.13}]
}

# far-bitline pull-up, gate tied up to vss
set x_hold 6.32
set y_hold [expr {$p_top - 0.21}]
place decode_p042 XMP6 $x_hold $y_hold
rect li [expr {$x_hold - 0.22 - 0.085}] $bottom [expr {$x_hold - 0.22 + 0.085}] $y_hold
rect poly [expr {$x_hold - 0.075}] $p_top [expr {$x_hold + 0.075}] [expr {$p_top + 0.40}]
rect poly [expr {$x_hold - 0.385}] [expr {$p_top + 0.235}] \
    [expr {$x_hold + 0.075}] [expr {$p_top + 0.565}]
square polycont [expr {$x_hold - 0.25}] [expr {$p_top + 0.40}] 0.17
rect li [expr {$x_hold - 0.335}] [expr {$p_top + 0.235}] [expr {$x_hold - 0.165}] $top
via_stack [expr {$x_hold + 0.22}] $y_hold

# rails, taps and well
rect nwell [expr {$left - 0.18}] [expr {$bottom - 0.18}] [expr {$right + 0.18}] [expr {$top - 1.74}]
rect psubdiff $left [expr {$top - 0.29}] $right $top
rect nsubdiff $left $bottom $right [expr {$bottom + 0.29}]
rect li $left [expr {$top - 0.25}] $right $top
rect li $left $bottom $right [expr {$bottom + 0.25}]
rect metal1 0.10 [expr {$top - 0.28}] $right $top
rect metal1 $left $bottom $right [expr {$bottom + 0.28}]
foreach x {1.10 2.10 3.10 4.10 5.10 6.10 6.70} {
    square psubdiffcont $x [expr {$top - 0.145}] 0.17
    square mcon $x [expr {$top - 0.145}] 0.17
    square nsubdiffcont $x [expr {$bottom + 0.145}] 0.17
    square mcon $x [expr {$bottom + 0.145}] 0.17
}

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------
# Rows alternate in orientation, so that even row boundaries carry vss and
# odd ones vdd.

proc row_y {row local} {
    global height
    if {$row % 2 == 0} {
        return [expr {$row * $height + $local}]
    }
    return [expr {($row + 1) * $height - $local}]
}

proc row_place {cell instance column row} {
    global width height
    set x [expr {$column * $width}]
    if {$row % 2 == 0} {
        place $cell $instance $x [expr {$row * $height}]
    } else {
        place $cell $instance $x [expr {($row + 1) * $height}] v
    }
}

# Code table, one gate net for each replica row from the bottom. Codes 0
# to 3 turn on 6, 4, 2 and 1 cells. The cells on vss never read but keep
# the dummy wordline's load.
set gate_net {vss vss vss en6 en6 en5 en5 en4 vdd}
set replicas [llength $gate_net]

for {set row 0} {$row < $replicas} {incr row} {
    row_place replica_cell replica$row 0 $row
}

# Held-off cells have their wordline strapped to the vss rail beside them.
set held 0
set first_held 7
foreach {column first_row last_row} [list 0 $replicas 15 1 $first_held 15] {
    for {set row $first_row} {$row <= $last_row} {incr row} {
        row_place bitcell off$held $column $row
        set x [expr {$column * $width}]
        set y1 [row_y $row 0.10]
        set y2 [row_y $row 1.20]
        rect metal1 [expr {$x + 0.10}] [expr {min($y1, $y2)}] \
            [expr {$x + 0.40}] [expr {max($y1, $y2)}]
        incr held
    }
}

# ------------------------------------------------------------------------------
# Replica gates
# ------------------------------------------------------------------------------
# The top replica row, at the far end of the riser, reads at every code.
# Each other gate goes to one of three vertical metal 2 lines from the
# decode.

set line(en6) 1.20
set line(en5) 1.60
set line(en4) 2.00
set x_tie     2.00

for {set row 0} {$row < $replicas} {incr row} {
    set net [lindex $gate_net $row]
    set y [row_y $row $y_gate]
    if {$net eq "vdd" || $net eq "vss"} {
        # tied in li to the row's own rail strip
        rect li [expr {$x_gate - 0.085}] [expr {$y - 0.085}] \
            [expr {$x_tie + 0.085}] [expr {$y + 0.085}]
        set rail [row_y $row [expr {$net eq "vdd" ? $height : 0}]]
        rect li [expr {$x_tie - 0.085}] [expr {min($y, $rail)}] \
            [expr {$x_tie + 0.085}] [expr {max($y, $rail)}]
        continue
    }
    set x $line($net)
    rect li [expr {min($x, $x_gate) - 0.085}] [expr {$y - 0.085}] \
        [expr {max($x, $x_gate) + 0.085}] [expr {$y + 0.085}]
    via_stack $x $y
    set last($net) $y
}

foreach net {en6 en5 en4} {
    set x $line($net)
    rect metal2 [expr {$x - 0.13}] [expr {$track($net) - 0.16}] \
        [expr {$x + 0.13}] [expr {$last($net) + 0.16}]
    square via1 $x $track($net) 0.26
}

# ------------------------------------------------------------------------------
# Dummy wordline
# ------------------------------------------------------------------------------
# The port stub reaches row 0 and the riser the other replica rows, on
# metal 2 over the ends of the cells' poly wordlines.

rect metal2 -0.53 -0.30 -0.27 1.32
rect metal2 -0.53 0 -0.27 [expr {[row_y [expr {$replicas - 1}] $y_wl] + 0.16}]

# ------------------------------------------------------------------------------
# Dummy bitline and far bitline
# ------------------------------------------------------------------------------

set top_edge [expr {16 * $height}]
foreach column {0 1 2} {
    set bl($column) [expr {$column * $width + $node_q}]
    set blb($column) [expr {$column * $width + $width - $node_q}]
}

proc vline {x y1 y2} {
    rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# dummy bitline folds: metal 2 above and below the columns
vline $bl(0) -0.30 0
vline $bl(0) $top_edge [expr {$top_edge + 0.84}]
vline $bl(1) $top_edge [expr {$top_edge + 0.84}]
rect metal2 [expr {$bl(0) - 0.13}] [expr {$top_edge + 0.58}] \
    [expr {$bl(1) + 0.13}] [expr {$top_edge + 0.84}]

# far bitline: across the top, down the empty rows, a metal 1 jumper, then
# to the pull-up
vline $blb(0) $top_edge [expr {$top_edge + 0.43}]
vline $blb(1) $top_edge [expr {$top_edge + 0.43}]
rect metal1 [expr {$blb(0) - 0.16}] [expr {$top_edge + 0.14}] \
    [expr {$blb(1) + 0.16}] [expr {$top_edge + 0.40}]
square via1 $blb(0) [expr {$top_edge + 0.27}] 0.26
square via1 $blb(1) [expr {$top_edge + 0.27}] 0.26
vline $blb(1) -0.43 [expr {$first_held * $height}]
vline $blb(2) [expr {$y_hold - 0.16}] 0
rect metal1 [expr {$blb(1) - 0.16}] -0.40 [expr {$blb(2) + 0.16}] -0.14
square via1 $blb(1) -0.27 0.26
square via1 $blb(2) -0.27 0.26

# ------------------------------------------------------------------------------
# Supply straps
# ------------------------------------------------------------------------------
# Rows meet only at their own rails, so vdd and vss rails are tied
# together on metal 2 over column 1. Below the held-off cells the rails of
# column 0 are carried out to the straps on metal 1.

set x_vdd [expr {$width + 0.20}]
set x_vss [expr {$width + $middle}]
for {set k 0} {$k <= $first_held} {incr k} {
    rect metal1 [expr {$width - 0.12}] [expr {max(0, $k * $height - 0.30)}] \
        [expr {$x_vss + 0.27}] [expr {$k * $height + 0.30}]
}
set y_vdd_rail [expr {$bottom + 0.14}]
vline $x_vdd [expr {$y_vdd_rail - 0.16}] [expr {15 * $height + 0.16}]
square via1 $x_vdd $y_vdd_rail 0.26
for {set k 1} {$k < 16} {incr k 2} {
    square via1 $x_vdd [expr {$k * $height}] 0.26
}
vline $x_vss -0.03 [expr {$top_edge + 0.02}]
square via1 $x_vss 0.14 0.26
for {set k 2} {$k < 16} {incr k 2} {
    square via1 $x_vss [expr {$k * $height}] 0.26
}
square via1 $x_vss [expr {$top_edge - 0.14}] 0.26

# decode vss up to the column
rect metal1 0.30 [expr {$top - 0.28}] 0.60 0.28

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

port_label dwl   metal2 -0.53 -0.30 -0.27 -0.10 1
port_label dbl   metal2 [expr {$node_q - 0.13}] -0.30 [expr {$node_q + 0.13}] -0.10 2
port_label trim1 metal1 0.10 [expr {$track(trim1) - 0.13}] 0.40 [expr {$track(trim1) + 0.13}] 3
port_label trim0 metal1 0.10 [expr {$track(trim0) - 0.13}] 0.40 [expr {$track(trim0) + 0.13}] 4
port_label vdd   metal1 1.00 [expr {$height - 0.28}] 1.30 [expr {$height + 0.28}] 5
port_label vss   metal1 1.00 0 1.30 0.28 6

# ------------------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------------------

select top cell
drc check
drc catchup
puts "replica_column: [drc list count total] DRC errors"
puts [drc listall why]
writeall force replica_column replica_cell decode_n042 decode_n084 \
    decode_p042 decode_p084 decode_p168
quit -noprompt
