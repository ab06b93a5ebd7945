# ==============================================================================
# array_draw.tcl -- drawing helpers and pitch of the array cells
# ==============================================================================

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# One generated device cell, renamed so that it cannot collide with a
# device cell of another layout in the same folder.
proc device_cell {name type args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type gen_$name {*}$args
    set generated [instance list celldef gen_$name]
    select cell gen_$name
    delete
    cellname rename $generated $name
    return $name
}

proc place {cell instance x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $instance
    select clear
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Bitcell pitch and rows
# ------------------------------------------------------------------------------
# The replica half-cell keeps the bitcell's devices, nodes and wires where
# they are in the bitcell, so both cells take these values.

set width    2.42
set height   4.62
set gate_q   0.50
set node_q   [expr {$gate_q + 0.22}]
set rail_q   [expr {$gate_q - 0.22}]
set middle   [expr {$width / 2.0}]
set y_wl     0.95
set y_driver 2.11
set y_pullup 3.83
