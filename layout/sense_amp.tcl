# ==============================================================================
# sense_amp.tcl -- sense amplifier at the slice pitch, common-centroid pair
# ==============================================================================

set cell sense_amp

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
# Coordinates are in um from the amplifier's axis, which lies at the middle of
# the slice. Devices are placed by the centre of their channel.

source [file join [file dirname [info script]] gate_draw.tcl]

set axis 4.84

rename rect rect_from_origin
proc rect {layer x1 y1 x2 y2} {
    global axis
    rect_from_origin $layer [expr {$x1 + $axis}] $y1 [expr {$x2 + $axis}] $y2
}

# A generated device gets its own cell name, so that no other cell script that
# writes into the same folder can overwrite it.
proc device {name type w l x y gate} {
    global cell pad axis
    set topc [expr {$gate eq "top"}]
    set botc [expr {$gate eq "bottom"}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 \
        guard 0 topc $topc botc $botc
    set generated [instance list celldef $name]
    select cell $name
    delete
    cellname rename $generated ${cell}_$name

    load ${cell}_$name
    select top cell
    lassign [centre [string index $type 0]mos] cx cy
    if {$topc || $botc} {
        lassign [centre polycont] px py
        set pad($name) [expr {$y + $py - $cy}]
    }
    load $cell

    box values 0 0 0 0
    getcell ${cell}_$name child 0 0 parent [um [expr {$x + $axis - $cx}]] [um [expr {$y - $cy}]]
    identify $name
}

proc via2 {x y} {
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc via {x y} {
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc li_via {x y} {
    rect li     [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.115}]
    rect viali  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via $x $y
}

# vertical met1 and met2, 0.26 wide
proc wire1 {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

proc wire2 {x y1 y2} {
    rect metal2 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# horizontal met2 track with a via at each x
proc track {y x1 x2 args} {
    rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    foreach x $args {
        via $x $y
    }
}

# drawn copy of a device strip
proc strip {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc port {name layer x1 y1 x2 y2} {
    global axis
    rect $layer $x1 $y1 $x2 $y2
    box values [um [expr {$x1 + $axis}]] [um $y1] [um [expr {$x2 + $axis}]] [um $y2]
    label $name center $layer
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Every left device has its mirror image about the axis. vdd is the bottom
# rail and vss the top one, so the pfets sit in the lower band and the foot
# under the top rail.

path search .
cellname create $cell
load $cell
drc off
units internal
snap internal

set half   4.84
set ytop   11.0

set xb     0.65
set xa     1.95
set xd     3.25
set xr     4.29
set xg     3.6

set sd15   0.22
set sd18   0.235

# upper edge of the pfet row, lower edges of the pair and the foot
set prow   2.635
set pair   5.75
set foot   8.35

# channel between the pfets and the pair
set y_out  [expr {$prow + 0.77}]
set y_sb   [expr {$prow + 1.27}]
set y_sa   [expr {$prow + 2.27}]

# tracks over the diffusion and above the pair
set y_pa   [expr {$pair + 0.3}]
set y_pb   [expr {$pair + 0.8}]
set y_tail [expr {$pair + 2.3}]
set y_qa   [expr {$prow - 0.67}]
set y_qb   [expr {$prow - 0.17}]
set y_bl   1.4
set y_r    2.95

# side tracks and ports, from the axis
set x_d    -4.12
set x_se    4.12
set x_r     2.34
set x_bl    0.49
set x_bl3   1.4
set x_rv    3.68
set x_tie   4.55

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

device foot_l nfet 1.5  0.15 -$xb [expr {$foot + 0.75}] none
device foot_r nfet 1.5  0.15  $xb [expr {$foot + 0.75}] none

device dummy_l nfet 2.0  0.18 -$xd [expr {$pair + 1.0}] bottom
device na1     nfet 2.0  0.18 -$xa [expr {$pair + 1.0}] bottom
device nb1     nfet 2.0  0.18 -$xb [expr {$pair + 1.0}] bottom
device nb2     nfet 2.0  0.18  $xb [expr {$pair + 1.0}] bottom
device na2     nfet 2.0  0.18  $xa [expr {$pair + 1.0}] bottom
device dummy_r nfet 2.0  0.18  $xd [expr {$pair + 1.0}] bottom
device r0n     nfet 0.42 0.15 -$xr [expr {$pair + 0.21}] none
device r1n     nfet 0.42 0.15  $xr [expr {$pair + 0.21}] none

device r0p     pfet 0.84 0.15 -$xr [expr {$prow - 0.42}] none
device pass_a  pfet 1.5  0.15 -$xa [expr {$prow - 0.75}] bottom
device pa      pfet 0.84 0.15 -$xb [expr {$prow - 0.42}] top
device pb      pfet 0.84 0.15  $xb [expr {$prow - 0.42}] top
device pass_b  pfet 1.5  0.15  $xa [expr {$prow - 0.75}] bottom
device r1p     pfet 0.84 0.15  $xr [expr {$prow - 0.42}] none

set y_p2 $pad(na1)
set y_p3 $pad(pa)
set y_se $pad(pass_a)

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

tap_rail -$half $half 0 nsd nsc
tap_rail -$half $half [expr {$ytop - 0.48}] psd psc
rect nwell -$half -0.11 $half [expr {$prow + 0.55}]

foreach side {-1 1} {
    strip [expr {$side * ($xb + $sd15)}] [expr {$foot + 1.3}] [expr {$ytop - 0.2}]
    strip [expr {$side * ($xr - $sd15)}] [expr {$pair + 0.2}] [expr {$ytop - 0.2}]
    rect metal1 [expr {$side * $xd - 0.35}] [expr {$y_p2 - 0.115}] [expr {$side * $xd + 0.35}] [expr {$ytop - 0.2}]

    strip [expr {$side * ($xb - $sd15)}] 0.2 [expr {$prow - 0.5}]
    strip [expr {$side * ($xr - $sd15)}] 0.2 [expr {$prow - 0.5}]
}

# ------------------------------------------------------------------------------
# Tail and sense enable
# ------------------------------------------------------------------------------

# The latch moves tail and se while it decides, so both keep away from the
# sa and sb tracks, to which they would couple unequally.
track $y_tail -2.345 2.345 -2.185 -0.415 0.415 2.185
foreach side {-1 1} {
    rect metal1 [expr {$side * 0.3}] [expr {$pair + 1.8}] [expr {$side * 0.545}] [expr {$foot + 0.2}]
    strip [expr {$side * ($xa + $sd18)}] [expr {$pair + 1.8}] [expr {$y_tail + 0.16}]
}

# se climbs the axis on met3 from the pass gates' li to one foot contact. The
# met1 gate stubs beside the axis are not mirror images, so se keeps above the
# met2 tracks, where sa and sb and the bitlines meet it alike.
set y_fg [expr {$foot + 1.85}]
foreach side {-1 1} {
    set x [expr {$side * $xb}]
    rect poly [expr {$x - 0.075}] [expr {$foot + 1.45}] [expr {$x + 0.075}] $y_fg
}
rect poly [expr {-$xb - 0.075}] [expr {$y_fg - 0.165}] [expr {$xb + 0.075}] [expr {$y_fg + 0.165}]
gate_contact 0 $y_fg

foreach side {-1 1} {
    set x [expr {$side * $xa}]
    rect metal1 [expr {$x - 0.16}] [expr {$y_se - 0.16}] [expr {$x + 0.16}] [expr {$y_se + 0.16}]
}
rect li    [expr {-$x_tie - 0.115}] [expr {$y_se - 0.115}] [expr {$x_tie + 0.115}] [expr {$y_se + 0.115}]
rect viali -0.085 [expr {$y_se - 0.085}] 0.085 [expr {$y_se + 0.085}]
foreach y [list $y_se $y_fg] {
    via  0 $y
    via2 0 $y
}
rect metal3 -0.15 $y_se 0.15 $y_fg

# The li reaches met2 beyond r1p, the one free met1 spot by the port, and runs
# as far past r0p so that r0 and r1 cross equal lengths of it.
li_via $x_tie $y_se
track  $y_se $x_se $x_tie

# ------------------------------------------------------------------------------
# Inner nodes sa and sb
# ------------------------------------------------------------------------------
# sa and sb have equal met1 and met2 lengths on centre lines. Each track spans
# the same width as its partner, past its last via where needed, and in the
# channel each net has two stubs from the pair and two from the pfets. The nb2
# and pb gates share one stub, so sa has one via fewer than sb there. The sa
# drain track lies nearer the channel than sb's, which left the least
# imbalance in extraction.

# drains
track $y_pa -1.875 1.875 [expr {-$xa + $sd18}] [expr {$xa - $sd18}] -1.3
track $y_pb -1.875 1.875 [expr {-$xb - $sd18}] [expr {$xb + $sd18}] 1.3
track $y_qa -1.89 -0.71 [expr {-$xa + $sd15}] [expr {-$xb - $sd15}] -1.3
track $y_qb 0.71 1.89 [expr {$xa - $sd15}] [expr {$xb + $sd15}] 1.3

# risers
wire1 -1.3 [expr {$y_pa + 0.16}] [expr {$y_qa - 0.16}]
wire1  1.3 [expr {$y_pb + 0.16}] [expr {$y_qb - 0.16}]

# gates
set x_end [expr {$xg + 0.16}]
track $y_sa -$x_end $x_end -$xb $xb -$xg -1.3
track $y_sb -$x_end $x_end -$xa $xa -$xb $xg 1.3
wire1 -$xb $y_p2 [expr {$y_sa - 0.16}]
wire1  $xb $y_p2 $y_p3
wire1 -$xa $y_p2 [expr {$y_sb - 0.16}]
wire1  $xa $y_p2 [expr {$y_sb - 0.16}]
wire1 -$xb [expr {$y_sb + 0.16}] $y_p3
wire1 -$xg [expr {$y_sa + 0.16}] $y_out
wire1  $xg [expr {$y_sb + 0.16}] $y_out

# ------------------------------------------------------------------------------
# Output inverters
# ------------------------------------------------------------------------------
# One poly line serves the nfet and the pfet of each inverter. The sources
# lie under the d track and the se port, so the outputs keep clear of both.

foreach side {-1 1} {
    set x [expr {$side * $xr}]
    rect poly [expr {$x - 0.075}] [expr {$prow + 0.05}] [expr {$x + 0.075}] [expr {$pair - 0.05}]
    rect poly [expr {min($x, $side * $xg) - 0.075}] [expr {$y_out - 0.165}] \
        [expr {max($x, $side * $xg) + 0.075}] [expr {$y_out + 0.165}]
    gate_contact [expr {$side * $xg}] $y_out

    set xo [expr {$side * ($xr + $sd15)}]
    strip $xo [expr {$prow - 0.5}] [expr {$pair + 0.3}]
    rect metal1 [expr {min($xo, $side * $x_rv) - 0.115}] [expr {$y_r - 0.16}] \
        [expr {max($xo, $side * $x_rv) + 0.115}] [expr {$y_r + 0.16}]
    via [expr {$side * $x_rv}] $y_r
    wire2 [expr {$side * $x_rv}] $y_r 0.11
    rect metal2 [expr {min($side * $x_rv, $side * $x_r) - 0.13}] 0.11 \
        [expr {max($side * $x_rv, $side * $x_r) + 0.13}] 0.37
}

# ------------------------------------------------------------------------------
# Bitline inputs
# ------------------------------------------------------------------------------
# bl and blb come down from the top edge on met3 and meet the outer pass gate
# strips on met2 below the pull-ups. Their met3 stands off the axis to leave
# room for se.

foreach side {-1 1} name {bl blb} {
    set x  [expr {$side * $x_bl}]
    set x3 [expr {$side * $x_bl3}]
    port $name metal2 [expr {$x - 0.13}] [expr {$ytop - 0.385}] [expr {$x + 0.13}] $ytop
    rect metal2 $x [expr {$ytop - 0.385}] $x3 [expr {$ytop - 0.015}]
    via2 $x3 [expr {$ytop - 0.2}]
    rect metal3 [expr {$x3 - 0.15}] $y_bl [expr {$x3 + 0.15}] [expr {$ytop - 0.2}]
    via2 $x3 $y_bl
    track $y_bl [expr {min($x3, $side * ($xa + $sd15))}] [expr {max($x3, $side * ($xa + $sd15))}] \
        [expr {$side * ($xa + $sd15)}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# d passes through without a connection
wire2 $x_d 0 $ytop

port r0  metal2 [expr {-$x_r - 0.13}] 0 [expr {-$x_r + 0.13}] 0.37
port r1  metal2 [expr {$x_r - 0.13}]  0 [expr {$x_r + 0.13}]  0.37
port se  metal2 [expr {$x_se - 0.13}] 0 [expr {$x_se + 0.13}] [expr {$y_se + 0.13}]
port vdd metal1 -$half 0 $half 0.48
port vss metal1 -$half [expr {$ytop - 0.48}] $half $ytop

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
writeall force
quit -noprompt
