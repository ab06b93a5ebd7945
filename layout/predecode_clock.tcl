# ==============================================================================
# predecode_clock.tcl -- clocked NAND4 and inverter of one predecoded clock
# ==============================================================================

source [file join [file dirname [info script]] decode_draw.tcl]

set cell  predecode_clock
set width 6.6

path search .
cellname create $cell
load $cell -silent
drc off
snap internal

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
# The stack's gates b, a, ce and rclk sit on columns 1, 3, 5 and 7, rclk next
# to the output on 8. The inverter's pfet fingers are on 9 and 11, its nfet
# on 11, and its output is column 10.

set stack_top [expr {$n_bottom + 1.5}]
set nand_p    [expr {$p_top - 0.42}]
set inv_n     [expr {$n_bottom + 1.0}]
set inv_p     [expr {$p_top - 1.0}]
set y_gate    2.56
set y_low     1.20

# The 1.5 um stack reaches higher than in the other cells, so the well
# starts higher.
set well_y    2.60

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

rails $width

diffusion ndiff 0 8 $n_bottom $stack_top
diffusion ndiff 10 12 $n_bottom $inv_n
diffusion pdiff 0 8 $nand_p $p_top
rect pdiff [expr {[column 8] - 0.145}] $inv_p [expr {[column 12] + 0.305}] $p_top

foreach c {0 8} {
    diff_contact ndiffc $c $n_bottom $stack_top
}
foreach c {10 12} {
    diff_contact ndiffc $c $n_bottom $inv_n
    diff_contact pdiffc $c $inv_p $p_top
}
foreach c {0 2 4 6 8} {
    diff_contact pdiffc $c $nand_p $p_top
}

# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------

foreach c {1 3 5 7 11} {
    gate_line $c [expr {$n_bottom - 0.13}] [expr {$p_top + 0.13}]
}
foreach c {1 3 5 7} {
    poly_contact [column $c] $y_gate
    mcon         [column $c] $y_gate
}

gate_line 9 [expr {$y_gate - 0.165}] [expr {$p_top + 0.13}]
rect poly [expr {[column 9] - 0.165}] [expr {$y_gate - 0.165}] \
    [expr {[column 11] + 0.075}] [expr {$y_gate + 0.165}]
poly_contact [column 9] $y_gate

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

foreach c {0 12} {
    to_vss $c
}
foreach c {0 4 8 12} {
    to_vdd $c
}

# ------------------------------------------------------------------------------
# Signals
# ------------------------------------------------------------------------------

# pclk_b from both pfet drains down to the stack's output and the inverter
foreach c {2 6} {
    li_line [column $c] [expr {$y_low - 0.085}] $p_top
    mcon [column $c] $y_low
}
mcon [column 8] $y_low
metal_bar $y_low [expr {[column 2] - 0.145}] [expr {[column 8] + 0.145}]
li_line [column 8] $stack_top [expr {$y_gate + 0.085}]
li_bar $y_gate [expr {[column 8] - 0.085}] [column 9]

li_line [column 10] $n_bottom $p_top
mcon [column 10] $y_gate

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach {name c} {b 1 a 3 ce 5 rclk 7 pclk 10} {
    set x [column $c]
    pin $name metal1 [expr {$x - 0.145}] [expr {$y_gate - 0.145}] \
        [expr {$x + 0.145}] [expr {$y_gate + 0.145}]
}
pin vdd metal1 0 [expr {$row_height - 0.48}] $width $row_height
pin vss metal1 0 0 $width 0.48

finish $cell
