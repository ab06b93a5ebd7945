# ==============================================================================
# sense_amp.tcl -- sense amplifier layout, common-centroid input pair
# ==============================================================================

set cell sense_amp

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
# Coordinates are in um. Devices are placed by the centre of their channel.

source [file join [file dirname [info script]] gate_draw.tcl]

# A generated device gets its own cell name, so that no other cell script that
# writes into the same folder can overwrite it.
proc device {name type w l x y gate} {
    global cell pad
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
    getcell ${cell}_$name child 0 0 parent [um [expr {$x - $cx}]] [um [expr {$y - $cy}]]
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

# vertical met1, 0.26 wide
proc wire1 {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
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
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Every left device has its mirror image about x = 0.

cellname create $cell
load $cell
drc off
units internal
snap internal

set half   5.2
set ytop   10.88

set xb     0.65
set xa     1.95
set xd     3.25
set xr     4.55
set xg     4.05

set foot   1.15
set pair   3.25
set prow   8.245

set sd15   0.22
set sd18   0.235

# channel between the pair and the pfets
set y_sa   5.975
set y_sb   6.975
set y_out  7.475

# tracks over the diffusion and above the pfets
set y_tail [expr {$pair - 0.3}]
set y_pa   [expr {$pair + 1.7}]
set y_pb   [expr {$pair + 1.2}]
set y_qa   [expr {$prow + 0.67}]
set y_qb   [expr {$prow + 0.17}]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

device foot_l nfet 1.5  0.15 -$xb [expr {$foot + 0.75}] none
device foot_r nfet 1.5  0.15  $xb [expr {$foot + 0.75}] none

device dummy_l nfet 2.0  0.18 -$xd [expr {$pair + 1.0}] top
device na1     nfet 2.0  0.18 -$xa [expr {$pair + 1.0}] top
device nb1     nfet 2.0  0.18 -$xb [expr {$pair + 1.0}] top
device nb2     nfet 2.0  0.18  $xb [expr {$pair + 1.0}] top
device na2     nfet 2.0  0.18  $xa [expr {$pair + 1.0}] top
device dummy_r nfet 2.0  0.18  $xd [expr {$pair + 1.0}] top
device r0n     nfet 0.42 0.15 -$xr [expr {$pair + 1.79}] none
device r1n     nfet 0.42 0.15  $xr [expr {$pair + 1.79}] none

device r0p     pfet 0.84 0.15 -$xr [expr {$prow + 0.42}] none
device pass_a  pfet 1.5  0.15 -$xa [expr {$prow + 0.75}] top
device pa      pfet 0.84 0.15 -$xb [expr {$prow + 0.42}] bottom
device pb      pfet 0.84 0.15  $xb [expr {$prow + 0.42}] bottom
device pass_b  pfet 1.5  0.15  $xa [expr {$prow + 0.75}] top
device r1p     pfet 0.84 0.15  $xr [expr {$prow + 0.42}] none

set y_p2 $pad(na1)
set y_p3 $pad(pa)
set y_se $pad(pass_a)

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

tap_rail -$half $half 0 psd psc
tap_rail -$half $half [expr {$ytop - 0.48}] nsd nsc
rect nwell -$half [expr {$prow - 0.55}] $half [expr {$ytop + 0.11}]

foreach side {-1 1} {
    strip [expr {$side * ($xb + $sd15)}] 0.2 [expr {$foot + 0.2}]
    strip [expr {$side * ($xr - $sd15)}] 0.2 [expr {$pair + 1.8}]
    rect metal1 [expr {$side * $xd - 0.35}] 0.2 [expr {$side * $xd + 0.35}] [expr {$y_p2 + 0.115}]

    strip [expr {$side * ($xb - $sd15)}] [expr {$prow + 0.5}] [expr {$ytop - 0.2}]
    strip [expr {$side * ($xr - $sd15)}] [expr {$prow + 0.5}] [expr {$ytop - 0.2}]
}

# ------------------------------------------------------------------------------
# Tail and sense enable
# ------------------------------------------------------------------------------

# The latch moves tail and se while it decides, so both keep away from the
# sa and sb tracks, to which they would couple unequally. The se riser is on
# met3 for the same reason.
track $y_tail -2.345 2.345 -2.185 -0.415 0.415 2.185
foreach side {-1 1} {
    rect metal1 [expr {$side * 0.3}] [expr {$foot + 1.3}] [expr {$side * 0.545}] [expr {$pair + 0.2}]
    strip [expr {$side * ($xa + $sd18)}] [expr {$y_tail - 0.16}] [expr {$pair + 0.2}]
}

# Both foot gates meet under the row at one contact on the axis.
set y_fg [expr {$foot - 0.35}]
foreach side {-1 1} {
    set x [expr {$side * $xb}]
    rect poly [expr {$x - 0.075}] $y_fg [expr {$x + 0.075}] [expr {$foot + 0.05}]
}
rect poly [expr {-$xb - 0.075}] [expr {$y_fg - 0.165}] [expr {$xb + 0.075}] [expr {$y_fg + 0.165}]
gate_contact 0 $y_fg
via  0 $y_fg
via2 0 $y_fg
via2 0 $y_se
rect metal3 -0.15 [expr {$y_fg - 0.165}] 0.15 [expr {$y_se + 0.165}]
track $y_se -2.11 2.11 -$xa 0 $xa

# ------------------------------------------------------------------------------
# Inner nodes sa and sb
# ------------------------------------------------------------------------------
# sa and sb have equal met1 and met2 lengths on centre lines. Each track spans
# the same width as its partner, past its last via where needed, and in the
# channel each net has two stubs from the pair and two from above. The nb2 and
# pb gates share one stub, so sa has one via fewer than sb there. The sb drain
# track lies below sa's, which left the least imbalance in extraction: the
# couplings of sa and sb differ by 0.02 fF to se and 0.11 fF to tail.

# drains
track $y_pa -1.875 1.875 [expr {-$xa + $sd18}] [expr {$xa - $sd18}] -1.3
track $y_pb -1.875 1.875 [expr {-$xb - $sd18}] [expr {$xb + $sd18}] 1.3
track $y_qa -1.89 -0.71 [expr {-$xa + $sd15}] [expr {-$xb - $sd15}] -1.3
track $y_qb 0.71 1.89 [expr {$xa - $sd15}] [expr {$xb + $sd15}] 1.3

# risers
wire1 -1.3 [expr {$y_pa - 0.16}] [expr {$y_qa + 0.16}]
wire1  1.3 [expr {$y_pb - 0.16}] [expr {$y_qb + 0.16}]

# gates
track $y_sa -4.21 4.21 -$xb $xb -$xg -1.3
track $y_sb -4.21 4.21 -$xa $xa -$xb $xg 1.3
wire1 -$xb $y_p2 [expr {$y_sa + 0.16}]
wire1  $xb $y_p2 $y_p3
wire1 -$xa $y_p2 [expr {$y_sb + 0.16}]
wire1  $xa $y_p2 [expr {$y_sb + 0.16}]
wire1 -$xb [expr {$y_sb - 0.16}] $y_p3
wire1 -$xg [expr {$y_sa - 0.16}] $y_out
wire1  $xg [expr {$y_sb - 0.16}] $y_out

# ------------------------------------------------------------------------------
# Output inverters
# ------------------------------------------------------------------------------
# One poly line serves the nfet and the pfet of each inverter.

foreach side {-1 1} {
    set x [expr {$side * $xr}]
    rect poly [expr {$x - 0.075}] [expr {$pair + 2.05}] [expr {$x + 0.075}] [expr {$prow - 0.05}]
    rect poly [expr {min($x, $side * $xg) - 0.075}] [expr {$y_out - 0.165}] \
        [expr {max($x, $side * $xg) + 0.075}] [expr {$y_out + 0.165}]
    gate_contact [expr {$side * $xg}] $y_out
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set x0 [expr {$xr + $sd15}]
port r0  metal1 [expr {-$x0 - 0.115}] [expr {$pair + 1.6}] [expr {-$x0 + 0.115}] [expr {$prow + 0.8}]
port r1  metal1 [expr {$x0 - 0.115}]  [expr {$pair + 1.6}] [expr {$x0 + 0.115}]  [expr {$prow + 0.8}]
set xl [expr {$xa + $sd15}]
port bl  metal1 [expr {-$xl - 0.115}] $prow [expr {-$xl + 0.115}] [expr {$prow + 1.5}]
port blb metal1 [expr {$xl - 0.115}]  $prow [expr {$xl + 0.115}]  [expr {$prow + 1.5}]
port se  metal3 -0.15 [expr {$foot + 1.5}] 0.15 [expr {$pair + 0.5}]
port vdd metal1 -$half [expr {$ytop - 0.48}] $half $ytop
port vss metal1 -$half 0 $half 0.48

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
writeall force
quit -noprompt
