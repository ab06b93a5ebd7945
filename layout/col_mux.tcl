# ==============================================================================
# col_mux.tcl -- 4:1 read and write column mux of one bit
# ==============================================================================

set cell col_mux

source [file join [file dirname [info script]] column_draw.tcl]

cellname create $cell
load $cell
drc off
units internal
snap internal

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
# Four rows of device chains. Each chain joins two columns' lines through
# their two gates to the shared node between them: P1 bl to sbl, P2 blb to
# sblb, N1 bl to wd, N2 blb to wdb.

set width   9.68
set read_w  4.0
set write_w 1.5

set x(bl0) 0.72;  set x(blb0) 1.70
set x(bl1) 3.14;  set x(blb1) 4.12
set x(bl2) 5.56;  set x(blb2) 6.54
set x(bl3) 7.98;  set x(blb3) 8.96

# metal 2 columns between the bitlines, for the sbl and sblb risers and the
# gate stubs
set x_sbl_riser  4.58
set x_sblb_riser 5.10
set x_sbl        4.35
set x_sblb       5.33
set y_jog        0.75
set stub(true)   {1.21 2.65 6.05 7.55}
set stub(bar)    {2.13 3.63 6.97 8.47}

# rows, from the bottom
set n2_y1  1.05
set n2_y2  [expr {$n2_y1 + $write_w}]
set n1_y1  [expr {$n2_y2 + 1.26}]
set n1_y2  [expr {$n1_y1 + $write_w}]
set well   [expr {$n1_y2 + 0.40}]
set p2_y1  [expr {$well + 0.25}]
set p2_y2  [expr {$p2_y1 + $read_w}]
set p1_y1  [expr {$p2_y2 + 1.26}]
set p1_y2  [expr {$p1_y1 + $read_w}]
set height [expr {$p1_y2 + 0.80}]

set track(wsel0)   [expr {$n2_y1 + 0.45}]
set track(wsel1)   [expr {$n2_y1 + 1.25}]
set track(wsel2)   [expr {$n1_y1 + 0.55}]
set track(wsel3)   [expr {$n1_y1 + 1.35}]
set track(rsel_b0) [expr {$p2_y1 + 0.50}]
set track(rsel_b1) [expr {$p2_y1 + 1.30}]
set track(rsel_b2) [expr {$p1_y1 + 0.70}]
set track(rsel_b3) [expr {$p1_y1 + 1.50}]

# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------
# row: diffusion, contact, y1, y2, line prefix, shared node and its x in each
# chain, select prefix, pad side

proc mux_row {diffusion contact y1 y2 line node_x select side} {
    global x stub track
    set stubs [expr {$line eq "bl" ? $stub(true) : $stub(bar)}]
    foreach pair {{0 1} {2 3}} middle $node_x {
        lassign $pair a b
        set left  $x($line$a)
        set right $x($line$b)
        set gates [list [expr {($left + $middle) / 2.0}] [expr {($middle + $right) / 2.0}]]
        chain $diffusion $contact $y1 $y2 [list $left $middle $right] $gates
        foreach k [list $a $b] gate $gates {
            set pad_x [lindex $stubs $k]
            if {$side eq "below"} {
                set pad_y [expr {$y1 - 0.33}]
                gate_to_pad $gate $y1 $pad_x $pad_y
            } else {
                set pad_y [expr {$y2 + 0.33}]
                gate_to_pad $gate $y2 $pad_x $pad_y
            }
            pad_to_track $pad_x $pad_y $track($select$k)
        }
    }
    foreach k {0 1 2 3} {
        li_to_metal2 $x($line$k) [expr {$y2 - 0.30}]
    }
}

set p1_node {1.93 6.77}
set p2_node {2.91 7.75}

mux_row pdiff pdiffc $p1_y1 $p1_y2 bl  $p1_node rsel_b below
mux_row pdiff pdiffc $p2_y1 $p2_y2 blb $p2_node rsel_b above
mux_row ndiff ndiffc $n1_y1 $n1_y2 bl  $p1_node wsel   below
mux_row ndiff ndiffc $n2_y1 $n2_y2 blb $p2_node wsel   above

# ------------------------------------------------------------------------------
# Shared nodes
# ------------------------------------------------------------------------------
# Each row's lane runs on metal 1 in the lower part of its row, over the li
# of the bitline contacts it passes, and drops to its own metal 2 line.

proc lane {y nodes from to} {
    horizontal metal1 $y $from $to
    foreach node $nodes {
        li_to_metal1 $node $y
    }
}

set y_sbl  [expr {$p1_y1 + 0.30}]
set y_sblb [expr {$p2_y1 + 0.30}]
set y_wd   [expr {$n1_y1 + 0.30}]
set y_wdb  [expr {$n2_y1 + 0.30}]

lane $y_sbl  $p1_node 1.93 6.77
lane $y_sblb $p2_node 2.91 7.75
lane $y_wd   $p1_node $x(bl0) 6.77
lane $y_wdb  $p2_node 2.91 $x(blb3)

# sbl and sblb come down between blb1 and bl2, and step onto their slice
# positions below the last row, where blb1 and bl2 have ended. The sblb
# riser runs on past its lane to the height of sbl's, so that the two inputs
# of the amplifier carry the same metal.
via1_at $x_sbl_riser  $y_sbl
via1_at $x_sblb_riser $y_sblb
vertical metal2 $x_sbl_riser  $y_jog $y_sbl
vertical metal2 $x_sblb_riser $y_jog $y_sbl
horizontal metal2 $y_jog $x_sbl [expr {$x_sbl_riser + 0.13}]
horizontal metal2 $y_jog [expr {$x_sblb_riser - 0.13}] $x_sblb
vertical metal2 $x_sbl  0 [expr {$y_jog + 0.13}]
vertical metal2 $x_sblb 0 [expr {$y_jog + 0.13}]

via1_at $x(bl0)  $y_wd
via1_at $x(blb3) $y_wdb
vertical metal2 $x(bl0)  0 $y_wd
vertical metal2 $x(blb3) 0 $y_wdb

# ------------------------------------------------------------------------------
# Bitlines and select tracks
# ------------------------------------------------------------------------------

foreach k {0 1 2 3} {
    vertical metal2 $x(bl$k)  [expr {$n1_y2 - 0.30}] $height
    vertical metal2 $x(blb$k) [expr {$n2_y2 - 0.30}] $height
}

foreach name [array names track] {
    track3 $track($name) 0 $width
}

# ------------------------------------------------------------------------------
# Rails and well
# ------------------------------------------------------------------------------

edge_rail 0 $width 0 bottom psd psc
edge_rail 0 $width $height top nsd nsc
rect nwell 0 $well $width $height

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach k {0 1 2 3} {
    foreach line {bl blb} {
        set xc $x($line$k)
        port $line$k metal2 [expr {$xc - 0.13}] [expr {$height - 0.30}] [expr {$xc + 0.13}] $height
    }
}
foreach {name xc} [list sbl $x_sbl sblb $x_sblb wd $x(bl0) wdb $x(blb3)] {
    port $name metal2 [expr {$xc - 0.13}] 0 [expr {$xc + 0.13}] 0.30
}
foreach name [array names track] {
    port $name metal3 0.05 [expr {$track($name) - 0.17}] 0.35 [expr {$track($name) + 0.17}]
}
port vdd metal1 0.05 [expr {$height - 0.48}] 0.35 $height
port vss metal1 0.05 0 0.35 0.48

check_and_write $cell
quit -noprompt
