# ==============================================================================
# column_draw.tcl -- drawing helpers of the column periphery leaves
# ==============================================================================
# Coordinates are in um. Devices are drawn as plain diffusion crossed by
# vertical poly gates, so that a chain of devices shares its diffusion.

source [file join [file dirname [info script]] gate_draw.tcl]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Source or drain contact column over a diffusion strip from y1 to y2
proc diffusion_contact {x y1 y2 contact} {
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
    rect li       [expr {$x - 0.085}] [expr {$y1 - 0.02}] [expr {$x + 0.085}] [expr {$y2 + 0.02}]
}

# Chain of devices on one diffusion strip: contacts at the x of each net
# that gets one, gates at the x of each gate, all from y1 to y2.
proc chain {diffusion contact y1 y2 contacts gates} {
    set ends [concat $contacts $gates]
    set x1 [expr {[tcl::mathfunc::min {*}$ends] - 0.145}]
    set x2 [expr {[tcl::mathfunc::max {*}$ends] + 0.145}]
    rect $diffusion $x1 $y1 $x2 $y2
    foreach x $contacts {
        diffusion_contact $x $y1 $y2 $contact
    }
    foreach x $gates {
        rect poly [expr {$x - 0.075}] [expr {$y1 - 0.13}] [expr {$x + 0.075}] [expr {$y2 + 0.13}]
    }
}

# Gate run from a device to its contact pad at (x, y)
proc gate_to_pad {gate y_edge x y} {
    rect poly [expr {$gate - 0.075}] $y_edge [expr {$gate + 0.075}] $y
    rect poly [expr {min($gate, $x)}] [expr {$y - 0.075}] [expr {max($gate, $x)}] [expr {$y + 0.075}]
    gate_contact $x $y
}

# ------------------------------------------------------------------------------
# Contacts and vias
# ------------------------------------------------------------------------------

proc li_to_metal1 {x y} {
    rect viali  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.13}]  [expr {$y - 0.16}]  [expr {$x + 0.13}]  [expr {$y + 0.16}]
}

proc via1_at {x y} {
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2_at {x y} {
    rect via2   [expr {$x - 0.14}]  [expr {$y - 0.14}]  [expr {$x + 0.14}]  [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}]  [expr {$y - 0.185}] [expr {$x + 0.14}]  [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# li strip down to a bitline or other metal 2 track
proc li_to_metal2 {x y} {
    li_to_metal1 $x $y
    via1_at $x $y
}

# ------------------------------------------------------------------------------
# Wires
# ------------------------------------------------------------------------------

proc vertical {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc horizontal {layer y x1 x2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# Full-width metal 3 track, 0.34 tall
proc track3 {y x1 x2} {
    horizontal metal3 $y $x1 $x2 0.34
}

# Gate pad at (x, y) up or down a metal 2 stub to its metal 3 track
proc pad_to_track {x y y_track} {
    via1_at $x $y
    vertical metal2 $x $y $y_track 0.28
    via2_at $x $y_track
}

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------
# A full-width metal 1 rail 0.48 tall whose tap lies 0.20 um in from the edge
# it shares. Against the 0.07 um of tap_rail that keeps the 0.27 um tap
# spacing, and two of these side by side keep 0.40 um.

proc edge_rail {x1 x2 y edge diffusion contact} {
    if {$edge eq "bottom"} {
        set t1 [expr {$y + 0.20}]
        set t2 [expr {$y + 0.50}]
        rect metal1 $x1 $y $x2 [expr {$y + 0.48}]
    } else {
        set t1 [expr {$y - 0.50}]
        set t2 [expr {$y - 0.20}]
        rect metal1 $x1 [expr {$y - 0.48}] $x2 $y
    }
    set middle [expr {($t1 + $t2) / 2.0}]
    rect $diffusion [expr {$x1 + 0.2}]  $t1 [expr {$x2 - 0.2}] $t2
    rect $contact   [expr {$x1 + 0.32}] [expr {$middle - 0.085}] [expr {$x2 - 0.32}] [expr {$middle + 0.085}]
    rect li         [expr {$x1 + 0.24}] [expr {$middle - 0.085}] [expr {$x2 - 0.24}] [expr {$middle + 0.085}]
    rect viali      [expr {$x1 + 0.4}]  [expr {$middle - 0.085}] [expr {$x2 - 0.4}]  [expr {$middle + 0.085}]
    return $middle
}

proc port {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
}

proc check_and_write {cell} {
    select top cell
    drc check
    drc catchup
    puts "$cell: [drc list count total] DRC errors"
    puts [drc listall why]
    writeall force $cell
}
