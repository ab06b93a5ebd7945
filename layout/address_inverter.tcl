# ==============================================================================
# address_inverter.tcl -- complement of one row address bit
# ==============================================================================

source [file join [file dirname [info script]] decode_draw.tcl]

set cell  address_inverter
set width 2.2

path search .
cellname create $cell
load $cell -silent
drc off
snap internal

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

rails $width

set n_top    [expr {$n_bottom + 0.42}]
set p_bottom [expr {$p_top - 0.84}]
diffusion ndiff 0 2 $n_bottom $n_top
diffusion pdiff 0 2 $p_bottom $p_top
foreach c {0 2} {
    diff_contact ndiffc $c $n_bottom $n_top
    diff_contact pdiffc $c $p_bottom $p_top
}

gate_line 1 [expr {$n_bottom - 0.13}] [expr {$p_top + 0.13}]
poly_contact [column 1] $y_b
mcon         [column 1] $y_b
metal_bar    $y_b 0 [column 1]

to_vss 0
to_vdd 0

li_line [column 2] $n_bottom $p_top
mcon [column 2] $y_out
metal_bar $y_out [column 2] $width

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin a   metal1 0 [expr {$y_b - 0.13}] 0.26 [expr {$y_b + 0.13}]
pin a_b metal1 [expr {$width - 0.26}] [expr {$y_out - 0.13}] $width [expr {$y_out + 0.13}]
pin vdd metal1 0 [expr {$row_height - 0.48}] $width $row_height
pin vss metal1 0 0 $width 0.48

finish $cell
