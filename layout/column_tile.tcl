# ==============================================================================
# column_tile.tcl -- four columns of bitcells over one slice's periphery
# ==============================================================================

source [file join [file dirname [info script]] column_draw.tcl]

# ------------------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------------------
# Search only the build folder: the kit's SRAM library on the default path
# holds cells named like these.

path search .
foreach leaf {bitcell precharge col_mux write_driver sense_amp se_buffer dout_latch} {
    load $leaf -silent
}
cellname create column_tile
load column_tile -silent
box values 0 0 0 0

# The rails mark a leaf's outline, since some wells run past it. select bbox
# answers in internal units of 5 nm.
proc leaf_height {leaf} {
    load $leaf -silent
    box values -100000 -100000 100000 100000
    select clear
    select area metal1
    lassign [select bbox] x1 y1 x2 y2
    select clear
    load column_tile -silent
    return [expr {$y2 * 0.005}]
}

proc place {cell instance x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $instance
    select clear
}

set width       9.68
set pitch       2.42
set row_height  4.62
set rows        16
set pre_height  [leaf_height precharge]
set mux_height  [leaf_height col_mux]
set wd_height   [leaf_height write_driver]
set sa_height   [leaf_height sense_amp]
set seb_height  [leaf_height se_buffer]
set out_height  [leaf_height dout_latch]
set rail        0.48

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
# Odd rows are mirrored, so that even row boundaries carry vss and odd ones
# vdd, and row 0 meets the precharge on its vss rail.

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$column * $pitch}]
        if {$row % 2 == 0} {
            place bitcell cell_${row}_$column $x [expr {$row * $row_height}]
        } else {
            place bitcell cell_${row}_$column $x [expr {($row + 1) * $row_height}] v
        }
    }
}

# ------------------------------------------------------------------------------
# Slice periphery
# ------------------------------------------------------------------------------

set y [expr {-$pre_height}]
for {set column 0} {$column < 4} {incr column} {
    place precharge precharge_$column [expr {$column * $pitch}] $y
}

set y [expr {$y - $mux_height}]
place col_mux col_mux 0 $y

set y [expr {$y - $wd_height}]
place write_driver write_driver 0 $y

# ------------------------------------------------------------------------------
# Input precharge band
# ------------------------------------------------------------------------------
# The leaf is mirrored so that its bitlines fall on sbl and sblb. Its rails,
# well and pre_b track are carried across the rest of the slice, and d
# passes through on metal 2.

set input_x   3.63
set band_top  $y
set band_foot [expr {$band_top - $pre_height}]
place precharge input_precharge $input_x $band_top v

rect metal1 0 [expr {$band_top - 0.48}] $width $band_top
rect metal1 0 $band_foot $width [expr {$band_foot + 0.48}]
rect nwell 0 [expr {$band_top - 3.05}] $width $band_top
track3 [expr {$band_top - 2.95}] 0 $width
vertical metal2 0.72 $band_foot $band_top

# ------------------------------------------------------------------------------
# Amplifier, sense-enable buffer and output latch
# ------------------------------------------------------------------------------
# The band's vss rail has no tap, so the amplifier abuts it edge to edge. The
# three amplifier-side leaves tap their rails 0.07 um from the edge, so each
# shares its neighbour's rail instead.

set y [expr {$band_foot - $sa_height}]
place sense_amp sense_amp 0 $y
set y [expr {$y + $rail - $seb_height}]
place se_buffer se_buffer 0 $y
set y [expr {$y + $rail - $out_height}]
place dout_latch dout_latch 0 $y

# ------------------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------------------

select top cell
drc check
drc catchup
puts "column_tile: [drc list count total] DRC errors"
puts [drc listall why]
writeall force column_tile
quit -noprompt
