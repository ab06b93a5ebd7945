poise_sram bitline capacitance
* ==============================================================================
* bitline_cap.sp -- bitline capacitance from a known current
* ==============================================================================
* Two columns of sixteen cells, each with its slice's mux, write driver,
* amplifier and latch, column 0 selected and every wordline low. The column
* wire is that of macro/column.sp. The precharge cell is left out: it is off
* through a read and its drains add well under 1 % to the line, so both lines
* start at vdd from an initial condition. A known current then leaves one true
* line alone, as a read cell's would: at the column of the first and at the
* sense input of the second. The two responses set the column and sense-side
* capacitances and the resistance of the mux and pass gates between them, with
* the amplifier's cross-coupled gates against a still complement line.

.include macro/slice.sp

vdd  vdd 0 {vdd}
vlow low 0 0

* ------------------------------------------------------------------------------
* Current into the column
* ------------------------------------------------------------------------------
Xcell0 bl blb low vdd 0 bitcell
Xcell1 bl blb low vdd 0 bitcell
Xcell2 bl blb low vdd 0 bitcell
Xcell3 bl blb low vdd 0 bitcell
Xcell4 bl blb low vdd 0 bitcell
Xcell5 bl blb low vdd 0 bitcell
Xcell6 bl blb low vdd 0 bitcell
Xcell7 bl blb low vdd 0 bitcell
Xcell8 bl blb low vdd 0 bitcell
Xcell9 bl blb low vdd 0 bitcell
Xcell10 bl blb low vdd 0 bitcell
Xcell11 bl blb low vdd 0 bitcell
Xcell12 bl blb low vdd 0 bitcell
Xcell13 bl blb low vdd 0 bitcell
Xcell14 bl blb low vdd 0 bitcell
Xcell15 bl blb low vdd 0 bitcell
Cbl  bl  0 0.5f
Cblb blb 0 0.5f

Xio bl blb vdd vdd vdd vdd vdd vdd
+ low vdd vdd vdd low low low low
+ low low low low vdd q sbl sblb vdd 0 slice_io

ibl bl 0 pwl(0 0 1.2n 0 1.25n 100u)

* ------------------------------------------------------------------------------
* Current into the sense input
* ------------------------------------------------------------------------------
X_farcell0 bl_far blb_far low vdd 0 bitcell
X_farcell1 bl_far blb_far low vdd 0 bitcell
X_farcell2 bl_far blb_far low vdd 0 bitcell
X_farcell3 bl_far blb_far low vdd 0 bitcell
X_farcell4 bl_far blb_far low vdd 0 bitcell
X_farcell5 bl_far blb_far low vdd 0 bitcell
X_farcell6 bl_far blb_far low vdd 0 bitcell
X_farcell7 bl_far blb_far low vdd 0 bitcell
X_farcell8 bl_far blb_far low vdd 0 bitcell
X_farcell9 bl_far blb_far low vdd 0 bitcell
X_farcell10 bl_far blb_far low vdd 0 bitcell
X_farcell11 bl_far blb_far low vdd 0 bitcell
X_farcell12 bl_far blb_far low vdd 0 bitcell
X_farcell13 bl_far blb_far low vdd 0 bitcell
X_farcell14 bl_far blb_far low vdd 0 bitcell
X_farcell15 bl_far blb_far low vdd 0 bitcell
C_farbl  bl_far  0 0.5f
C_farblb blb_far 0 0.5f

Xio_far bl_far blb_far vdd vdd vdd vdd vdd vdd
+ low vdd vdd vdd low low low low
+ low low low low vdd q_far sbl_far sblb_far vdd 0 slice_io

isbl_far sbl_far 0 pwl(0 0 1.2n 0 1.25n 100u)

.ic v(bl)={vdd} v(blb)={vdd} v(sbl)={vdd} v(sblb)={vdd}
+ v(bl_far)={vdd} v(blb_far)={vdd} v(sbl_far)={vdd} v(sblb_far)={vdd}

.tran 1p 1.6n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata bitline_cap.data v(bl) v(sbl) v(bl_far) v(sbl_far)
.endc

.end
