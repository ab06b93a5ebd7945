# ==============================================================================
# decode_draw.tcl -- device grid of the row decoder and driver cells
# ==============================================================================

source [file join [file dirname [info script]] gate_draw.tcl]

# ------------------------------------------------------------------------------
# Row frame
# ------------------------------------------------------------------------------
# Every cell is one row of the array tall: nfets on the vss half, pfets on
# the vdd half, and gate contacts in the band between them.

set row_height 4.62
set n_bottom   0.68
set p_top      3.94
set well_y     2.44

# Gates and diffusion contacts alternate on columns 0.44 apart, contacts on
# the even columns.
set grid_x0    0.55
set grid_pitch 0.44

proc column {c} {
    global grid_x0 grid_pitch
    return [expr {$grid_x0 + $c * $grid_pitch}]
}

# Rows are mirrored about their rails, so the taps run to the top and bottom
# edges and merge with those of the next row; 0.14 apart they would not pass.
proc rails {width {inset 0.2}} {
    global row_height well_y
    set h  $row_height
    set x2 [expr {$width - $inset}]
    foreach {diffusion contact y1 y2} [list psd psc 0 0.41 nsd nsc [expr {$h - 0.41}] $h] {
        set yc [expr {($y1 + $y2) / 2.0 + ($y1 == 0 ? 0.035 : -0.035)}]
        rect $diffusion $inset $y1 $x2 $y2
        rect $contact   [expr {$inset + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
        rect li         [expr {$inset + 0.04}] [expr {$yc - 0.085}] [expr {$x2 - 0.04}] [expr {$yc + 0.085}]
        rect viali      [expr {$inset + 0.2}]  [expr {$yc - 0.085}] [expr {$x2 - 0.2}]  [expr {$yc + 0.085}]
    }
    rect metal1 0 0 $width 0.48
    rect metal1 0 [expr {$h - 0.48}] $width $h
    rect nwell 0 $well_y $width [expr {$h + 0.18}]
}

# ------------------------------------------------------------------------------
# Devices and wires
# ------------------------------------------------------------------------------

proc diffusion {layer c1 c2 y1 y2} {
    rect $layer [expr {[column $c1] - 0.305}] $y1 [expr {[column $c2] + 0.305}] $y2
}

proc diff_contact {layer c y1 y2} {
    set x [column $c]
    rect $layer [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
    rect li     [expr {$x - 0.085}] [expr {$y1 - 0.02}] [expr {$x + 0.085}] [expr {$y2 + 0.02}]
}

proc gate_line {c y1 y2} {
    set x [column $c]
    rect poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2
}

proc poly_contact {x y} {
    rect poly     [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li       [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

proc mcon {x y} {
    rect viali  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc li_line {x y1 y2} {
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

proc li_bar {y x1 x2} {
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

proc metal_bar {y x1 x2} {
    rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# li from a contact column to the rail's li
proc to_vss {c} {
    global n_bottom
    li_line [column $c] 0.155 [expr {$n_bottom + 0.1}]
}

proc to_vdd {c} {
    global row_height p_top
    li_line [column $c] [expr {$p_top - 0.1}] [expr {$row_height - 0.155}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
}

# ------------------------------------------------------------------------------
# Two-input AND
# ------------------------------------------------------------------------------
# Column 0 vss and vdd, gate b on 1, the stack's middle on 2, gate a on 3 next
# to the output on 4. The inverter's pfet has two fingers, on 5 and 7, its
# nfet one, on 7, and its output is column 6. Inputs arrive on metal 1 from
# the left edge, the output leaves on metal 1 to the right edge.

set y_b   2.05
set y_i   2.40
set y_a   2.75
set y_out 2.95

proc nand_gate {n_width p_width} {
    global n_bottom p_top y_b y_i y_a
    set n_top    [expr {$n_bottom + $n_width}]
    set p_bottom [expr {$p_top - $p_width}]

    diffusion ndiff 0 4 $n_bottom $n_top
    diffusion pdiff 0 4 $p_bottom $p_top
    foreach c {0 4} {
        diff_contact ndiffc $c $n_bottom $n_top
    }
    foreach c {0 2 4} {
        diff_contact pdiffc $c $p_bottom $p_top
    }

    foreach c {1 3} {
        gate_line $c [expr {$n_bottom - 0.13}] [expr {$p_top + 0.13}]
    }
    poly_contact [column 1] $y_b
    mcon         [column 1] $y_b
    poly_contact [column 3] $y_a
    mcon         [column 3] $y_a
    metal_bar $y_b 0 [column 1]
    metal_bar $y_a 0 [column 3]

    to_vss 0
    to_vdd 0
    to_vdd 4

    # stack output
    li_line [column 4] $n_bottom [expr {$y_i + 0.085}]
    li_line [column 2] [expr {$y_i - 0.085}] $p_top
    li_bar  $y_i [expr {[column 2] - 0.085}] [column 4]
}

proc inverter_after {n_width p_finger width} {
    global n_bottom p_top y_i y_out
    set n_top    [expr {$n_bottom + $n_width}]
    set p_bottom [expr {$p_top - $p_finger}]

    diffusion ndiff 6 8 $n_bottom $n_top
    rect pdiff [expr {[column 4] - 0.145}] $p_bottom [expr {[column 8] + 0.305}] $p_top
    foreach c {6 8} {
        diff_contact ndiffc $c $n_bottom $n_top
        diff_contact pdiffc $c $p_bottom $p_top
    }

    gate_line 5 [expr {$y_i - 0.165}] [expr {$p_top + 0.13}]
    gate_line 7 [expr {$n_bottom - 0.13}] [expr {$p_top + 0.13}]
    rect poly [expr {[column 5] - 0.165}] [expr {$y_i - 0.165}] \
        [expr {[column 7] + 0.075}] [expr {$y_i + 0.165}]
    poly_contact [column 5] $y_i
    li_bar $y_i [column 4] [column 5]

    to_vss 8
    to_vdd 8

    li_line [column 6] $n_bottom $p_top
    mcon [column 6] $y_out
    metal_bar $y_out [column 6] $width
}

# ------------------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------------------

proc finish {cell} {
    select top cell
    drc check
    drc catchup
    puts "$cell: [drc list count total] DRC errors"
    puts [drc listall why]
    writeall force $cell
    quit -noprompt
}
