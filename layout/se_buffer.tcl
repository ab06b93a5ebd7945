# ==============================================================================
# se_buffer.tcl -- sense-enable buffer of one column slice
# ==============================================================================

set cell se_buffer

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

proc strip {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

path search .
cellname create $cell
load $cell
drc off
units internal
snap internal

set width  9.68
set ytop   6.85
set nrow   0.78
set prow   3.3
set y_ch   2.80

set c1     5.3
set c2     8.0
set x_in   4.8
set x_mid  [expr {$c2 - 0.9}]

# slice tracks
set x_d    0.72
set x_r0   2.50
set x_r1   7.18
set x_out  8.96

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Rows are aligned on their diffusion edge nearest their rail. The output
# stage is split into two columns whose halves LVS merges back into XN2 and
# XP2.

device mn1  nfet 1.68 0.15 $c1                 [expr {$nrow + 0.84}]
device mn2a nfet 0.5  0.15 [expr {$c2 - 0.5}]  [expr {$nrow + 0.25}]
device mn2b nfet 0.5  0.15 [expr {$c2 + 0.5}]  [expr {$nrow + 0.25}]
device mp1  pfet 0.64 0.15 $c1                 [expr {$prow + 0.32}]
device mp2a pfet 2.75 0.15 [expr {$c2 - 0.5}]  [expr {$prow + 1.375}]
device mp2b pfet 2.75 0.15 [expr {$c2 + 0.5}]  [expr {$prow + 1.375}]

# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------

rect poly [expr {$c1 - 0.075}] [expr {$nrow + 1.73}] [expr {$c1 + 0.075}] [expr {$prow - 0.05}]
rect poly $x_in [expr {$y_ch - 0.165}] [expr {$c1 + 0.075}] [expr {$y_ch + 0.165}]
gate_contact $x_in $y_ch

foreach x [list [expr {$c2 - 0.5}] [expr {$c2 + 0.5}]] {
    rect poly [expr {$x - 0.075}] [expr {$nrow + 0.55}] [expr {$x + 0.075}] [expr {$prow - 0.05}]
}
rect poly $x_mid [expr {$y_ch - 0.165}] [expr {$c2 + 0.575}] [expr {$y_ch + 0.165}]
gate_contact $x_mid $y_ch

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

tap_rail 0 $width 0 psd psc
tap_rail 0 $width [expr {$ytop - 0.48}] nsd nsc
rect nwell 0 [expr {$prow - 0.4}] $width [expr {$ytop + 0.11}]

foreach x [list [expr {$c1 - 0.22}] [expr {$c2 - 0.72}] [expr {$c2 + 0.72}]] {
    strip $x 0.2 [expr {$nrow + 0.2}]
}
strip [expr {$c1 - 0.22}] [expr {$prow + 0.3}] [expr {$ytop - 0.2}]
foreach x [list [expr {$c2 - 0.72}] [expr {$c2 + 0.72}]] {
    strip $x [expr {$prow + 1.5}] [expr {$ytop - 0.2}]
}

# ------------------------------------------------------------------------------
# Signals
# ------------------------------------------------------------------------------

# mid from both drains to the output gates
rect metal1 [expr {$c1 + 0.105}] [expr {$nrow + 0.2}] [expr {$c1 + 0.335}] [expr {$prow + 0.5}]
rect metal1 [expr {$c1 + 0.105}] [expr {$y_ch - 0.13}] $x_mid [expr {$y_ch + 0.13}]

# out across the channel to its track
rect metal1 [expr {$c2 - 0.395}] [expr {$nrow + 0.2}] [expr {$c2 + 0.395}] [expr {$prow + 1.8}]
rect metal1 $c2 [expr {$y_ch - 0.16}] [expr {$x_out + 0.13}] [expr {$y_ch + 0.16}]
via $x_out $y_ch
rect metal2 [expr {$x_out - 0.13}] $y_ch [expr {$x_out + 0.13}] [expr {$ytop - 0.5}]

# in from its track
via  $x_in $y_ch
via2 $x_in $y_ch

# d, r0 and r1 pass through without a connection
foreach x [list $x_d $x_r0 $x_r1] {
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $ytop
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# in is a pad, not a track across the slice, because the sense-enable and
# skew lines are drawn as wordlines beside the column periphery and their
# estimated loads count every other wire.
port in  metal3 [expr {$x_in - 0.35}] [expr {$y_ch - 0.2}] [expr {$x_in + 0.35}] [expr {$y_ch + 0.2}]
port out metal2 [expr {$x_out - 0.13}] [expr {$ytop - 0.5}] [expr {$x_out + 0.13}] $ytop
port vdd metal1 0 [expr {$ytop - 0.48}] $width $ytop
port vss metal1 0 0 $width 0.48

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
writeall force
quit -noprompt
