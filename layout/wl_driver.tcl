# ==============================================================================
# wl_driver.tcl -- wordline driver layout
# ==============================================================================

set cell wl_driver

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
# Coordinates are in um. Devices are placed by the centre of their channel.

source [file join [file dirname [info script]] gate_draw.tcl]

# A generated device gets its own cell name, so that no other cell script that
# writes into the same folder can overwrite it.
proc device {name type w l nf x y gate} {
    global cell pad
    set topc [expr {$gate eq "top"}]
    set botc [expr {$gate eq "bottom"}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf \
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
        set pad($name) [list [expr {$x + $px - $cx}] [expr {$y + $py - $cy}]]
    }
    load $cell

    box values 0 0 0 0
    getcell ${cell}_$name child 0 0 parent [um [expr {$x - $cx}]] [um [expr {$y - $cy}]]
    identify $name
}

proc port {name x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center metal1
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

cellname create $cell
load $cell
drc off
units internal
snap internal

set width  4.8
set nrow   0.78
set prow   3.53
set ytop   6.81
set in_y   2.63
set mid_y  3.18

set c1 0.8
set c2 1.8
set c3 3.7

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Rows are aligned on their lower diffusion edge. Gates are contacted by the
# script, so that one poly line serves the nfet and the pfet of a column.

device mn1 nfet 1.5  0.15 1 $c1 [expr {$nrow + 0.75}]  none
device mn2 nfet 1.5  0.15 1 $c2 [expr {$nrow + 0.75}]  none
device mn3a nfet 2.0  0.15 1 [expr {$c3 - 0.5}] [expr {$nrow + 1.0}]   none
device mn3b nfet 2.0  0.15 1 [expr {$c3 + 0.5}] [expr {$nrow + 1.0}]   none
device mp1 pfet 1.26 0.15 1 $c1 [expr {$prow + 0.63}]  none
device mp2 pfet 2.5  0.15 1 $c2 [expr {$prow + 1.25}]  none
device mp3a pfet 2.5  0.15 1 [expr {$c3 - 0.5}] [expr {$prow + 1.25}]  none
device mp3b pfet 2.5  0.15 1 [expr {$c3 + 0.5}] [expr {$prow + 1.25}]  none

# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------

foreach x [list $c1 $c2] {
    rect poly [expr {$x - 0.075}] [expr {$nrow + 1.55}] [expr {$x + 0.075}] [expr {$prow - 0.05}]
    rect poly [expr {$x - 0.075}] [expr {$in_y - 0.165}] [expr {$x + 0.35}] [expr {$in_y + 0.165}]
    gate_contact [expr {$x + 0.35}] $in_y
}

foreach x [list [expr {$c3 - 0.5}] [expr {$c3 + 0.5}]] {
    rect poly [expr {$x - 0.075}] [expr {$nrow + 2.05}] [expr {$x + 0.075}] [expr {$prow - 0.05}]
}
rect poly [expr {$c3 - 0.9}] [expr {$mid_y - 0.165}] [expr {$c3 + 0.575}] [expr {$mid_y + 0.165}]
gate_contact [expr {$c3 - 0.9}] $mid_y

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

tap_rail 0 $width 0 psd psc
tap_rail 0 $width [expr {$ytop - 0.48}] nsd nsc
rect nwell 0 [expr {$prow - 0.4}] $width [expr {$ytop + 0.11}]

foreach x [list [expr {$c2 + 0.22}] [expr {$c3 - 0.72}] [expr {$c3 + 0.72}]] {
    rect metal1 [expr {$x - 0.115}] 0.2 [expr {$x + 0.115}] [expr {$nrow + 0.2}]
}
foreach x [list [expr {$c1 + 0.22}] [expr {$c2 + 0.22}]] {
    rect metal1 [expr {$x - 0.115}] [expr {$prow + 1.0}] [expr {$x + 0.115}] [expr {$ytop - 0.2}]
}
foreach x [list [expr {$c3 - 0.72}] [expr {$c3 + 0.72}]] {
    rect metal1 [expr {$x - 0.115}] [expr {$prow + 2.2}] [expr {$x + 0.115}] [expr {$ytop - 0.2}]
}

# ------------------------------------------------------------------------------
# Signals
# ------------------------------------------------------------------------------

# x1 between the stacked nfets
rect metal1 [expr {$c1 + 0.22}] [expr {$nrow + 0.62}] [expr {$c2 - 0.22}] [expr {$nrow + 0.88}]

# mid to both pfet drains and the output gate
rect metal1 [expr {$c1 - 0.335}] [expr {$nrow + 0.2}] [expr {$c1 - 0.105}] [expr {$prow + 1.0}]
rect metal1 [expr {$c2 - 0.335}] [expr {$mid_y - 0.13}] [expr {$c2 - 0.105}] [expr {$prow + 0.5}]
rect metal1 [expr {$c1 - 0.335}] [expr {$mid_y - 0.13}] [expr {$c3 - 0.755}] [expr {$mid_y + 0.13}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

port in  [expr {$c1 + 0.205}] [expr {$in_y - 0.145}] [expr {$c1 + 0.495}] [expr {$in_y + 0.145}]
port en  [expr {$c2 + 0.205}] [expr {$in_y - 0.145}] [expr {$c2 + 0.495}] [expr {$in_y + 0.145}]
port wl  [expr {$c3 - 0.395}] [expr {$nrow + 0.2}] [expr {$c3 + 0.395}] [expr {$prow + 2.3}]
port vdd 0 [expr {$ytop - 0.48}] $width $ytop
port vss 0 0 $width 0.48

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
writeall force
quit -noprompt
