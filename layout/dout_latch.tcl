# ==============================================================================
# dout_latch.tcl -- read-data latch and q driver of one slice
# ==============================================================================

set cell dout_latch

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
# Coordinates are in um. Devices are placed by the centre of their channel.

source [file join [file dirname [info script]] gate_draw.tcl]

# A generated device gets its own cell name, so that no other cell script that
# writes into the same folder can overwrite it.
proc device {name type w l x y} {
    global cell
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 \
        guard 0 topc 0 botc 0
    set generated [instance list celldef $name]
    select cell $name
    delete
    cellname rename $generated ${cell}_$name

    load ${cell}_$name
    select top cell
    lassign [centre [string index $type 0]mos] cx cy
    load $cell

    box values 0 0 0 0
    getcell ${cell}_$name child 0 0 parent [um [expr {$x - $cx}]] [um [expr {$y - $cy}]]
    identify $name
}

proc via {x y} {
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# vertical met1 over a device strip, and vertical met2
proc strip {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc wire2 {x y1 y2} {
    rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# horizontal met2 track with a via at each x
proc track {y x1 x2 args} {
    rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    foreach x $args {
        via $x $y
    }
}

# gate poly from the column at x over to a contact at xc, lifted to met2
proc gate {x xc y} {
    rect poly [expr {min($x, $xc) - 0.075}] [expr {$y - 0.075}] [expr {max($x, $xc) + 0.075}] [expr {$y + 0.075}]
    gate_contact $xc $y
    via $xc $y
}

proc port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Three rows from the top: the set and reset gates hang from the vss rail and
# meet the middle vdd rail with their pfets, the NAND pair stands under that
# rail, and the q driver sits on the bottom rail. A middle vss rail between the
# NAND nfets and the driver is fed from the top rail by a met2 strap.

path search .
cellname create $cell
load $cell
drc off
units internal
snap internal

set width  9.68
set ytop   14.5

# columns, each with its strips 0.22 either side
set c1     1.6
set c2     3.2
set c3     6.48
set c4     8.08
set cq     7.9
set sd     0.22

# gate contacts beside the columns
set g1     2.25
set g2     3.85
set g3     5.83
set g4     7.43
set gq     7.25

# rails
set y_vdd2 9.3
set y_vss2 4.8

# device centres
set y_sn   13.37
set y_sp   10.31
set y_np5  8.68
set y_np6  8.79
set y_nn   5.97
set y_qn   3.95
set y_qp   1.75

# channel tracks
set y_r1   12.5
set y_r0   12.0
set y_rd   11.5
set y_sr   11.0
set y_gl   7.85
set y_qnb  7.35
set y_qi   6.85
set y_gq   3.15

# slice tracks and straps
set x_d    0.72
set x_r0   2.50
set x_r1   7.18
set x_q    8.96
set x_vss  8.85
set x_vdd  9.4

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

device mn2 nfet 0.84 0.15 $c1 $y_sn
device mn1 nfet 0.84 0.15 $c2 $y_sn
device mn3 nfet 0.84 0.15 $c3 $y_sn
device mn4 nfet 0.84 0.15 $c4 $y_sn
device mp2 pfet 0.42 0.15 $c1 $y_sp
device mp1 pfet 0.42 0.15 $c2 $y_sp
device mp3 pfet 0.42 0.15 $c3 $y_sp
device mp4 pfet 0.42 0.15 $c4 $y_sp

device mp5 pfet 0.64 0.15 $c1 $y_np5
device mp6 pfet 0.42 0.15 $c2 $y_np6
device mp8 pfet 0.42 0.15 $c3 $y_np6
device mp7 pfet 0.64 0.15 $c4 $y_np5
device mn5 nfet 0.84 0.15 $c1 $y_nn
device mn6 nfet 0.84 0.15 $c2 $y_nn
device mn8 nfet 0.84 0.15 $c3 $y_nn
device mn7 nfet 0.84 0.15 $c4 $y_nn

device mn9 nfet 1.0  0.15 $cq $y_qn
device mp9 pfet 2.0  0.15 $cq $y_qp

# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------

set sn_bottom [expr {$y_sn - 0.42}]
set sp_top    [expr {$y_sp + 0.21}]
set np_bottom [expr {$y_np5 - 0.32}]
set nn_top    [expr {$y_nn + 0.42}]
foreach x [list $c1 $c2 $c3 $c4] {
    rect poly [expr {$x - 0.075}] $sp_top [expr {$x + 0.075}] $sn_bottom
    rect poly [expr {$x - 0.075}] $nn_top [expr {$x + 0.075}] $y_np6
}
rect poly [expr {$cq - 0.075}] [expr {$y_qp + 1.0}] [expr {$cq + 0.075}] [expr {$y_qn - 0.5}]

gate $c1 $g1 $y_rd
gate $c2 $g2 $y_r1
gate $c3 $g3 $y_r0
gate $c4 $g4 $y_rd
gate $c1 $g1 $y_gl
gate $c2 $g2 $y_qnb
gate $c3 $g3 $y_qi
gate $c4 $g4 $y_gl
gate $cq $gq $y_gq

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

tap_rail 0 $width 0 nsd nsc
tap_rail 0 $width $y_vss2 psd psc
tap_rail 0 $width $y_vdd2 nsd nsc
tap_rail 0 $width [expr {$ytop - 0.48}] psd psc
rect nwell 0 -0.11 $width [expr {$y_qp + 1.35}]
rect nwell 0 [expr {$np_bottom - 0.35}] $width [expr {$sp_top + 0.35}]

foreach x [list [expr {$c1 - $sd}] [expr {$c2 - $sd}] [expr {$c3 + $sd}] [expr {$c4 + $sd}]] {
    strip $x [expr {$y_vdd2 + 0.2}] $y_sp
}
foreach x [list [expr {$c1 + $sd}] [expr {$c2 - $sd}] [expr {$c3 + $sd}] [expr {$c4 - $sd}]] {
    strip $x $y_np5 [expr {$y_vdd2 + 0.2}]
}
foreach x [list [expr {$c2 + $sd}] [expr {$c3 - $sd}]] {
    strip $x [expr {$y_vss2 + 0.2}] $y_nn
}
strip [expr {$cq - $sd}] 0.2 $y_qp
strip [expr {$cq - $sd}] $y_qn [expr {$y_vss2 + 0.2}]

# The middle rails reach the edge rails through straps beyond the last column.
via   $x_vss [expr {$ytop - 0.24}]
via   $x_vss [expr {$y_vss2 + 0.24}]
wire2 $x_vss [expr {$y_vss2 + 0.24}] [expr {$ytop - 0.24}]
via   $x_vdd 0.24
via   $x_vdd [expr {$y_vdd2 + 0.24}]
wire2 $x_vdd 0.24 [expr {$y_vdd2 + 0.24}]

# ------------------------------------------------------------------------------
# Set and reset
# ------------------------------------------------------------------------------

# series nodes n1 and n2
foreach {x1 x2} [list [expr {$c1 + $sd}] [expr {$c2 - $sd}] [expr {$c3 + $sd}] [expr {$c4 - $sd}]] {
    rect metal1 $x1 [expr {$y_sn - 0.13}] $x2 [expr {$y_sn + 0.13}]
}

# set_b and rst_b, each down to its NAND gate
strip [expr {$c2 + $sd}] $y_sp $y_sn
strip [expr {$c3 - $sd}] $y_sp $y_sn
strip [expr {$c1 + $sd}] $y_sp $y_sr
strip [expr {$c4 - $sd}] $y_sp $y_sr
track $y_sr [expr {$c1 + $sd}] [expr {$c2 + $sd}] [expr {$c1 + $sd}] [expr {$c2 + $sd}]
track $y_sr [expr {$c3 - $sd}] [expr {$c4 - $sd}] [expr {$c3 - $sd}] [expr {$c4 - $sd}]
wire2 $g1 $y_gl $y_sr
wire2 $g4 $y_gl $y_sr

# r0 and r1 from the top edge, crossing over to the far gate
strip [expr {$c1 - $sd}] $y_r0 $y_sn
strip [expr {$c4 + $sd}] $y_r1 $y_sn
track $y_r0 [expr {$c1 - $sd}] $g3 [expr {$c1 - $sd}]
track $y_r1 $g2 [expr {$c4 + $sd}] [expr {$c4 + $sd}]
wire2 $x_r0 $y_r0 $ytop
wire2 $x_r1 $y_r1 $ytop

# rd to both outer gates
via2 $g1 $y_rd
via2 $g4 $y_rd

# ------------------------------------------------------------------------------
# NAND pair
# ------------------------------------------------------------------------------

# series nodes n3 and n4
foreach {x1 x2} [list [expr {$c1 + $sd}] [expr {$c2 - $sd}] [expr {$c3 + $sd}] [expr {$c4 - $sd}]] {
    rect metal1 $x1 [expr {$y_nn - 0.13}] $x2 [expr {$y_nn + 0.13}]
}

# qi and qn
strip [expr {$c1 - $sd}] $y_nn $y_np5
strip [expr {$c4 + $sd}] $y_nn $y_np5
strip [expr {$c2 + $sd}] $y_qi $y_np6
strip [expr {$c3 - $sd}] $y_qnb $y_np6
track $y_qi  [expr {$c1 - $sd}] $g3 [expr {$c1 - $sd}] [expr {$c2 + $sd}]
track $y_qnb $g2 [expr {$c4 + $sd}] [expr {$c3 - $sd}] [expr {$c4 + $sd}]
wire2 $gq $y_gq $y_qnb

# ------------------------------------------------------------------------------
# q driver
# ------------------------------------------------------------------------------

strip [expr {$cq + $sd}] $y_qp $y_qn
rect metal1 [expr {$cq + $sd}] [expr {$y_qp - 0.13}] [expr {$x_q + 0.13}] [expr {$y_qp + 0.13}]
via $x_q $y_qp

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# d passes through without a connection
wire2 $x_d 0 $ytop

port r0  metal2 [expr {$x_r0 - 0.13}] [expr {$ytop - 0.37}] [expr {$x_r0 + 0.13}] $ytop
port r1  metal2 [expr {$x_r1 - 0.13}] [expr {$ytop - 0.37}] [expr {$x_r1 + 0.13}] $ytop
port rd  metal3 0 [expr {$y_rd - 0.15}] $width [expr {$y_rd + 0.15}]
port q   metal2 [expr {$x_q - 0.13}] 0 [expr {$x_q + 0.13}] $y_qp
port vdd metal1 0 0 $width 0.48
port vss metal1 0 [expr {$ytop - 0.48}] $width $ytop

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
writeall force
quit -noprompt
