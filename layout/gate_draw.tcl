# ==============================================================================
# gate_draw.tcl -- drawing helpers of the driver and amplifier cells
# ==============================================================================
# Coordinates are in um.

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# select bbox answers in internal units of 5 nm
proc centre {layer} {
    box values -100000 -100000 100000 100000
    select clear
    select area $layer
    lassign [select bbox] x1 y1 x2 y2
    select clear
    return [list [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
}

# Poly contact with its li and met1 landing
proc gate_contact {x y} {
    rect poly     [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li       [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect viali    [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1   [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc tap_rail {x1 x2 y diffusion contact} {
    rect $diffusion [expr {$x1 + 0.2}]  [expr {$y + 0.07}]  [expr {$x2 - 0.2}]  [expr {$y + 0.41}]
    rect $contact   [expr {$x1 + 0.32}] [expr {$y + 0.155}] [expr {$x2 - 0.32}] [expr {$y + 0.325}]
    rect li         [expr {$x1 + 0.24}] [expr {$y + 0.155}] [expr {$x2 - 0.24}] [expr {$y + 0.325}]
    rect viali      [expr {$x1 + 0.4}]  [expr {$y + 0.155}] [expr {$x2 - 0.4}]  [expr {$y + 0.325}]
    rect metal1     $x1 $y $x2 [expr {$y + 0.48}]
}
