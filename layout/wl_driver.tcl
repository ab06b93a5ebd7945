# ==============================================================================
# wl_driver.tcl -- wordline driver layout, one row of the array tall
# ==============================================================================

source [file join [file dirname [info script]] decode_draw.tcl]

set cell  wl_driver
set width 9.24

path search .
cellname create $cell
load $cell -silent
drc off
snap internal

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
# Gate stage on columns 0 to 8: en on 1 and 7, in on 3 and 5, mid on 4 in the
# nfet stack and on 2 and 6 among the pfets. Output stage on columns 10 to
# 18, wl on 12 and 16, mid on the odd columns.

set stack_top [expr {$n_bottom + 0.75}]
set out_n     [expr {$n_bottom + 1.0}]
set wide_p    [expr {$p_top - 1.25}]
set narrow_p  [expr {$p_top - 0.63}]

set y_x1  1.05
set y_wl  1.16
set y_en  1.75
set y_mid 2.30
set y_in  2.95

# ------------------------------------------------------------------------------
# Supplies and well
# ------------------------------------------------------------------------------
# The right edge abuts the first bitcell, whose nfets come within 0.135 of
# it. Taps stop 0.3 short of that edge, and below the bitcell's own well the
# nwell stops 0.21 short.

rails $width 0.3
box values [um [expr {$width - 0.21}]] [um $well_y] [um $width] [um 3.30]
erase nwell

# ------------------------------------------------------------------------------
# Gate stage
# ------------------------------------------------------------------------------
# Each nfet is two 0.75 fingers, the two stack midpoints x1 tied on metal 1.
# The in pfet's two 0.63 fingers sit between the en pfet's 1.25 fingers.

diffusion ndiff 0 8 $n_bottom $stack_top
foreach c {0 2 4 6 8} {
    diff_contact ndiffc $c $n_bottom $stack_top
}

rect pdiff [expr {[column 0] - 0.305}] $wide_p [expr {[column 2] + 0.145}] $p_top
rect pdiff [expr {[column 2] - 0.145}] $narrow_p [expr {[column 6] + 0.145}] $p_top
rect pdiff [expr {[column 6] - 0.145}] $wide_p [expr {[column 8] + 0.305}] $p_top
foreach c {0 2 6 8} {
    diff_contact pdiffc $c $wide_p $p_top
}
diff_contact pdiffc 4 $narrow_p $p_top

foreach c {1 3 5 7} {
    gate_line $c [expr {$n_bottom - 0.13}] [expr {$p_top + 0.13}]
}
foreach c {1 7} {
    poly_contact [column $c] $y_en
    mcon         [column $c] $y_en
}
rect poly [expr {[column 3] - 0.075}] [expr {$y_in - 0.165}] \
    [expr {[column 5] + 0.075}] [expr {$y_in + 0.165}]
poly_contact [column 4] $y_in
mcon         [column 4] $y_in

# ------------------------------------------------------------------------------
# Output stage
# ------------------------------------------------------------------------------

diffusion ndiff 10 18 $n_bottom $out_n
diffusion pdiff 10 18 $wide_p $p_top
foreach c {10 12 14 16 18} {
    diff_contact ndiffc $c $n_bottom $out_n
    diff_contact pdiffc $c $wide_p $p_top
}

foreach c {11 13 15 17} {
    gate_line $c [expr {$n_bottom - 0.13}] [expr {$p_top + 0.13}]
}
rect poly [expr {[column 11] - 0.075}] [expr {$y_mid - 0.165}] \
    [expr {[column 17] + 0.075}] [expr {$y_mid + 0.165}]
poly_contact [column 14] $y_mid

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

foreach c {0 8 10 14 18} {
    to_vss $c
}
foreach c {0 4 8 10 14 18} {
    to_vdd $c
}

# ------------------------------------------------------------------------------
# Signals
# ------------------------------------------------------------------------------

# x1
foreach c {2 6} {
    mcon [column $c] $y_x1
}
metal_bar $y_x1 [expr {[column 2] - 0.145}] [expr {[column 6] + 0.145}]

# mid, to the output gates
li_line [column 4] $stack_top [expr {$y_mid + 0.085}]
foreach c {2 6} {
    li_line [column $c] [expr {$y_mid - 0.085}] $wide_p
}
foreach c {2 4 6 14} {
    mcon [column $c] $y_mid
}
metal_bar $y_mid [expr {[column 2] - 0.145}] [expr {[column 14] + 0.145}]

# wl
foreach c {12 16} {
    li_line [column $c] $n_bottom $p_top
    mcon [column $c] $y_wl
}
rect metal1 [expr {[column 12] - 0.145}] 1.04 $width 1.28

# inputs from the left edge
metal_bar $y_en 0 [column 7]
metal_bar $y_in 0 [column 4]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin in  metal1 0 [expr {$y_in - 0.13}] 0.26 [expr {$y_in + 0.13}]
pin en  metal1 0 [expr {$y_en - 0.13}] 0.26 [expr {$y_en + 0.13}]
pin wl  metal1 [expr {$width - 0.26}] 1.04 $width 1.28
pin vdd metal1 0 [expr {$row_height - 0.48}] $width $row_height
pin vss metal1 0 0 $width 0.48

finish $cell
