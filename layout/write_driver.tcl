# ==============================================================================
# write_driver.tcl -- data-line driver of one bit
# ==============================================================================

set cell write_driver

source [file join [file dirname [info script]] column_draw.tcl]

cellname create $cell
load $cell
drc off
units internal
snap internal

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
# One poly column a gate runs from the pfet row up to the nfet row. The wdb
# half mirrors the wd half about the slice's middle.

set width  9.68
set height 7.30
set wd     0.72
set wdb    8.96
set sbl    4.35
set sblb   5.33

set p_y1   0.80
set p_y2   1.64
set n_y1   3.45
set n_y2   6.45
set n_inv  [expr {$n_y1 + 0.42}]
set well   1.90

set y_d    2.10
set y_db   2.60
set y_we   3.10
set x_we   6.80

# gate columns: d_b, we_en, we_en, d, and the inverter's d
set gate_b 1.30
set gate_c 1.90
set gate_d [expr {$width - $gate_c}]
set gate_e [expr {$width - $gate_b}]
set gate_a 3.55

set n_vss  2.30
set p_vdd  1.60
set p_wd   2.48
set inv_s  3.10
set inv_d  4.00

proc mirror {x} {
    global width
    return [expr {$width - $x}]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# XMN2 and XMN3, XMN4 and XMN5: stacks with their middle node uncontacted
chain ndiff ndiffc $n_y1 $n_y2 [list $wd $n_vss] [list $gate_b $gate_c]
chain ndiff ndiffc $n_y1 $n_y2 [list [mirror $n_vss] $wdb] [list $gate_d $gate_e]

# XMP2 and XMP3, XMP4 and XMP5: pull-ups with a data-line contact each side
chain pdiff pdiffc $p_y1 $p_y2 [list $wd $p_vdd $p_wd] [list $gate_b $gate_c]
chain pdiff pdiffc $p_y1 $p_y2 [list [mirror $p_wd] [mirror $p_vdd] $wdb] [list $gate_d $gate_e]

# data inverter XMN1 and XMP1
chain ndiff ndiffc $n_y1 $n_inv [list $inv_s $inv_d] [list $gate_a]
chain pdiff pdiffc $p_y1 $p_y2 [list $inv_s $inv_d] [list $gate_a]

foreach gate [list $gate_a $gate_b $gate_c $gate_d $gate_e] {
    vertical poly $gate $p_y2 $n_y1 0.15
}

# ------------------------------------------------------------------------------
# Gate lanes
# ------------------------------------------------------------------------------

gate_contact $gate_a $y_d
gate_contact $gate_e $y_d
gate_contact $gate_b $y_db
gate_contact $gate_c $y_we
gate_contact $gate_d $y_we

horizontal metal1 $y_d  $wd     $gate_e
horizontal metal1 $y_db $gate_b $inv_d
horizontal metal1 $y_we $gate_c $gate_d

# d from its port, d_b from the inverter, we_en up to its track
via1_at $wd $y_d
vertical metal2 $wd 0 $y_d
vertical li $inv_d $p_y2 $n_y1 0.17
li_to_metal1 $inv_d $y_db
via1_at $x_we $y_we
via2_at $x_we $y_we
track3 $y_we 0 $width

# ------------------------------------------------------------------------------
# Data lines
# ------------------------------------------------------------------------------
# Each line joins its pull-ups on metal 1 in the pfet row, comes up on li to
# its stack, and leaves on metal 2 over the stack's contact.

set y_pull [expr {($p_y1 + $p_y2) / 2.0}]
set y_out  [expr {$n_y2 - 0.30}]
foreach line [list $wd $wdb] other [list $p_wd [mirror $p_wd]] {
    horizontal metal1 $y_pull $line $other
    li_to_metal1 $line  $y_pull
    li_to_metal1 $other $y_pull
    vertical li $line $p_y2 $n_y1 0.17
    li_to_metal2 $line $y_out
    vertical metal2 $line $y_out $height
}

# ------------------------------------------------------------------------------
# Rails and well
# ------------------------------------------------------------------------------

set y_vdd [edge_rail 0 $width 0 bottom nsd nsc]
set y_vss [edge_rail 0 $width $height top psd psc]
rect nwell 0 0 $width $well

foreach x [list $p_vdd $inv_s [mirror $p_vdd]] {
    vertical li $x $y_vdd $p_y1 0.17
}
foreach x [list $n_vss [mirror $n_vss]] {
    vertical li $x $n_y2 $y_vss 0.17
}
vertical li $inv_s $n_inv $y_vss 0.17

# sense lines pass through
vertical metal2 $sbl  0 $height
vertical metal2 $sblb 0 $height

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

port d     metal2 [expr {$wd - 0.13}]  0 [expr {$wd + 0.13}]  0.30
port wd    metal2 [expr {$wd - 0.13}]  [expr {$height - 0.30}] [expr {$wd + 0.13}]  $height
port wdb   metal2 [expr {$wdb - 0.13}] [expr {$height - 0.30}] [expr {$wdb + 0.13}] $height
port we_en metal3 0.05 [expr {$y_we - 0.17}] 0.35 [expr {$y_we + 0.17}]
port vdd   metal1 0.05 0 0.35 0.48
port vss   metal1 0.05 [expr {$height - 0.48}] 0.35 $height

check_and_write $cell
quit -noprompt
