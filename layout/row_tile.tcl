# ==============================================================================
# row_tile.tcl -- row periphery beside a column of bitcells
# ==============================================================================

source [file join [file dirname [info script]] decode_draw.tcl]

path search .
foreach leaf {bitcell wl_driver row_and row_nand predecode_clock predecode_line address_inverter} {
    load $leaf -silent
}
cellname create row_tile
load row_tile -silent
drc off
snap internal

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# From the left: the predecode and predecoded-clock lines, the row ANDs, the
# kill lines wl_en0 to wl_en3, the drivers and the bitcells. The predecoder
# sits below row 0, right of the lines.

set rows          16
set columns       2
set bitcell_width 2.42

set and_x        4.0
set and_width    4.84
set kill_x       [expr {$and_x + $and_width}]
set driver_x     [expr {$kill_x + 2.0}]
set driver_width 9.24
set driver_en_y  1.75
set array_x      [expr {$driver_x + $driver_width}]

# metal 2 lines: pl0..pl3, pclk0..pclk3, then wl_en0..wl_en3
for {set k 0} {$k < 4} {incr k} {
    set line(pl$k)    [expr {0.25 + 0.5 * $k}]
    set line(pclk$k)  [expr {2.25 + 0.5 * $k}]
    set line(wl_en$k) [expr {$kill_x + 0.25 + 0.5 * $k}]
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc row_y {row local} {
    global row_height
    if {$row % 2 == 0} {
        return [expr {$row * $row_height + $local}]
    }
    return [expr {($row + 1) * $row_height - $local}]
}

proc row_place {leaf instance x row} {
    global row_height
    box values 0 0 0 0
    if {$row % 2 == 0} {
        getcell $leaf child 0 0 parent [um $x] [um [expr {$row * $row_height}]]
    } else {
        getcell $leaf v child 0 0 parent [um $x] [um [expr {($row + 1) * $row_height}]]
    }
    identify $instance
    select clear
}

proc via1 {x y} {
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# metal 1 from a line to x2 at row height y, with its via
proc line_stub {net row local x2} {
    global line
    set x $line($net)
    set y [row_y $row $local]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    via1 $x $y
}

# piece of a row in row-local y
proc row_rect {layer row x1 x2 y1 y2} {
    set a [row_y $row $y1]
    set b [row_y $row $y2]
    rect $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

proc rails_across {row x1 x2} {
    global row_height
    row_rect metal1 $row $x1 $x2 0 0.48
    row_rect metal1 $row $x1 $x2 [expr {$row_height - 0.48}] $row_height
}

proc well_across {row x1 x2 well} {
    global row_height
    row_rect nwell $row $x1 $x2 $well [expr {$row_height + 0.18}]
}

# One tap strip along each rail of a predecoder row, so that the taps of
# two rows meet edge to edge and leave no sliver where their cells' taps
# overlap by a few nm.
proc tap_strips {row x1 x2} {
    global row_height
    row_rect psd $row [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] 0 0.41
    row_rect nsd $row [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] [expr {$row_height - 0.41}] $row_height
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Row r takes pclk r mod 4, pl r div 4 and wl_en r mod 4, as in
# macro/row_decoder.sp and macro/periphery.sp.

for {set row 0} {$row < $rows} {incr row} {
    row_place row_and   and$row    $and_x    $row
    row_place wl_driver driver$row $driver_x $row
    for {set c 0} {$c < $columns} {incr c} {
        row_place bitcell cell${row}_$c [expr {$array_x + $c * $bitcell_width}] $row
    }

    line_stub pl[expr {$row / 4}]   $row $y_b $and_x
    line_stub pclk[expr {$row % 4}] $row $y_a $and_x

    rails_across $row $kill_x $driver_x
    well_across  $row $kill_x $driver_x $well_y
    set y [row_y $row $y_out]
    rect metal1 $kill_x [expr {$y - 0.13}] $driver_x [expr {$y + 0.13}]
    line_stub wl_en[expr {$row % 4}] $row $driver_en_y $driver_x
}

# ------------------------------------------------------------------------------
# Predecoder
# ------------------------------------------------------------------------------
# Rows -1 to -6, leaves 0.44 apart so that no output bar meets the next
# leaf's input bar. Each predecode line and predecoded clock climbs to its
# metal 2 line on metal 3.

set gap 0.44
set leaf_width(predecode_clock)  6.6
set leaf_width(predecode_line)   4.84
set leaf_width(row_and)          4.84
set leaf_width(row_nand)         3.08
set leaf_width(address_inverter) 2.2
set output(predecode_clock) {4.95 2.56}
set output(predecode_line)  {4.44 2.95}

set predecoder {
    -1 {predecode_clock pclk0 predecode_clock pclk1}
    -2 {predecode_clock pclk2 predecode_clock pclk3}
    -3 {predecode_line pl0 predecode_line pl1 predecode_line pl2}
    -4 {predecode_line pl3 predecode_clock dpclk}
    -5 {row_and drow row_nand dl0 row_nand dl1 row_nand dl2}
    -6 {address_inverter a5 address_inverter a4 address_inverter a3 address_inverter a2}
}

# Outputs of one row climb on metal 2 to heights 0.9 apart before they
# turn, so that their metal 3 runs do not meet.
set jog_offsets {0 -0.9 0.9}

foreach {row leaves} $predecoder {
    set x $and_x
    set turn 0
    set previous ""
    foreach {leaf net} $leaves {
        # A gap's well starts where its neighbours' wells do, or leaves a notch.
        if {$previous ne ""} {
            set well [expr {$previous eq $leaf && $leaf eq "predecode_clock" ? 2.60 : $well_y}]
            well_across $row [expr {$x - $gap}] $x $well
        }
        set previous $leaf
        row_place $leaf pre_$net $x $row
        if {[info exists line($net)]} {
            lassign $output($leaf) local_x local_y
            set xo [expr {$x + $local_x}]
            set y  [row_y $row $local_y]
            set yj [row_y $row [expr {$local_y + [lindex $jog_offsets $turn]}]]
            via1 $xo $y
            rect metal2 [expr {$xo - 0.14}] [expr {min($y, $yj)}] [expr {$xo + 0.14}] [expr {max($y, $yj)}]
            via2 $xo $yj
            via2 $line($net) $yj
            rect metal3 $line($net) [expr {$yj - 0.15}] $xo [expr {$yj + 0.15}]
            set line_bottom($net) [expr {$yj - 0.185}]
            incr turn
        }
        set x [expr {$x + $leaf_width($leaf) + $gap}]
    }
    rails_across $row $and_x [expr {$x - $gap}]
    tap_strips $row $and_x [expr {$x - $gap}]
}

# ------------------------------------------------------------------------------
# Vertical lines
# ------------------------------------------------------------------------------

# The kill lines stop at row 0: below it they would cross the predecoded
# clocks' metal 2 risers.
set top [expr {$rows * $row_height}]
foreach net [array names line] {
    set x $line($net)
    if {[info exists line_bottom($net)]} {
        set y1 $line_bottom($net)
    } else {
        set y1 0
    }
    rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $top
    box values [um [expr {$x - 0.13}]] [um [expr {$top - 0.3}]] [um [expr {$x + 0.13}]] [um $top]
    label $net center metal2
}

finish row_tile
