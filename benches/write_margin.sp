poise_sram write margin at trim code 0
* ==============================================================================
* write_margin.sp -- wordline time left after a cell flips
* ==============================================================================

.include macro/periphery.sp
.include macro/slice.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* The supply is on from the operating point. The first write sets the cell
* from that settled state, and each judged write follows a real write cycle.
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}

* ------------------------------------------------------------------------------
* Short slice
* ------------------------------------------------------------------------------
* Slices 0 to 2 keep the periphery and the row-0 cells only, so every control
* net and the written wordline carry their full loads. A capacitor stands in
* for the other fifteen cells of each column, about 0.9 fF of drawn bitline
* and junction each, and the wire to the precharge.

.subckt short_slice wl0 rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ pre_b se we_en d rd q vdd vss

Xcell0 bl0 blb0 wl0 vdd vss bitcell
Xcell1 bl1 blb1 wl0 vdd vss bitcell
Xcell2 bl2 blb2 wl0 vdd vss bitcell
Xcell3 bl3 blb3 wl0 vdd vss bitcell
Xpre0 bl0 blb0 pre_b vdd precharge
Xpre1 bl1 blb1 pre_b vdd precharge
Xpre2 bl2 blb2 pre_b vdd precharge
Xpre3 bl3 blb3 pre_b vdd precharge
Cbl0  bl0  vss 14f
Cblb0 blb0 vss 14f
Cbl1  bl1  vss 14f
Cblb1 blb1 vss 14f
Cbl2  bl2  vss 14f
Cblb2 blb2 vss 14f
Cbl3  bl3  vss 14f
Cblb3 blb3 vss 14f

Xio bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3
+ rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ se we_en d rd pre_b q sbl sblb vdd vss slice_io

.ends short_slice

* ------------------------------------------------------------------------------
* Control, decode, drivers and array edge
* ------------------------------------------------------------------------------

Xperiphery clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 trim1 trim0
+ wl0_0 wl1_0 wl2_0 wl3_0 wl4_0 wl5_0 wl6_0 wl7_0 wl8_0 wl9_0 wl10_0 wl11_0 wl12_0 wl13_0 wl14_0 wl15_0
+ wl0_1 wl1_1 wl2_1 wl3_1 wl4_1 wl5_1 wl6_1 wl7_1 wl8_1 wl9_1 wl10_1 wl11_1 wl12_1 wl13_1 wl14_1 wl15_1
+ wl0_2 wl1_2 wl2_2 wl3_2 wl4_2 wl5_2 wl6_2 wl7_2 wl8_2 wl9_2 wl10_2 wl11_2 wl12_2 wl13_2 wl14_2 wl15_2
+ wl0_3 wl1_3 wl2_3 wl3_3 wl4_3 wl5_3 wl6_3 wl7_3 wl8_3 wl9_3 wl10_3 wl11_3 wl12_3 wl13_3 wl14_3 wl15_3
+ rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ pre_b se_0 se_1 se_2 se_far we_en rd dq0 dq1 dq2 dq3 vdd 0 periphery

* ------------------------------------------------------------------------------
* Column slices
* ------------------------------------------------------------------------------
* Bit 3 sits at the far end of the wordline and of sense-enable, so its cell
* sees the slowest wordline edge. Its cell in row 0, column 0 is the one judged.

Xshort0 wl0_0 rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ pre_b se_0 we_en dq0 rd q0 vdd 0 short_slice
Xshort1 wl0_1 rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ pre_b se_1 we_en dq1 rd q1 vdd 0 short_slice
Xshort2 wl0_2 rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ pre_b se_2 we_en dq2 rd q2 vdd 0 short_slice
Xslice3 wl0_3 wl1_3 wl2_3 wl3_3 wl4_3 wl5_3 wl6_3 wl7_3
+ wl8_3 wl9_3 wl10_3 wl11_3 wl12_3 wl13_3 wl14_3 wl15_3
+ rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ pre_b se_far we_en dq3 rd q3 vdd 0 slice

cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f

* ------------------------------------------------------------------------------
* Inputs, through kit buffers
* ------------------------------------------------------------------------------
* Three writes to word 0 at trim code 0, with edges at 1, 6 and 11 ns: 1 to
* set the cell, then 0 over 1 and 1 over 0, which are judged. The data moves
* mid-cycle, well clear of setup and hold, since only the pulse is judged here.

vclk clk_src 0 pwl(0 0 1n 0 1.1n {vdd} 3.5n {vdd} 3.6n 0 6n 0 6.1n {vdd} 8.5n {vdd}
+ 8.6n 0 11n 0 11.1n {vdd} 13.5n {vdd} 13.6n 0)
xbclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2

vdata d_src 0 pwl(0 {vdd} 4.0n {vdd} 4.1n 0 9.0n 0 9.1n {vdd})
xbd3 d_src 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_2
xbd2 d_src 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_2
xbd1 d_src 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2
xbd0 d_src 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2

vlow low_src 0 0
xbcen   low_src 0 0 vdrv vdrv cen   sky130_fd_sc_hd__buf_2
xbwen   low_src 0 0 vdrv vdrv wen   sky130_fd_sc_hd__buf_2
xba5    low_src 0 0 vdrv vdrv a5    sky130_fd_sc_hd__buf_2
xba4    low_src 0 0 vdrv vdrv a4    sky130_fd_sc_hd__buf_2
xba3    low_src 0 0 vdrv vdrv a3    sky130_fd_sc_hd__buf_2
xba2    low_src 0 0 vdrv vdrv a2    sky130_fd_sc_hd__buf_2
xba1    low_src 0 0 vdrv vdrv a1    sky130_fd_sc_hd__buf_2
xba0    low_src 0 0 vdrv vdrv a0    sky130_fd_sc_hd__buf_2
xbtrim1 low_src 0 0 vdrv vdrv trim1 sky130_fd_sc_hd__buf_2
xbtrim0 low_src 0 0 vdrv vdrv trim0 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* Device bypass moved no margin by more than 0.5 ps at tt, fs_cold and ff_hot
* and saves about a third of the device evaluations.
.option bypass=1

.save v(vdd) v(clk) v(wl0_3) v(xslice3.xcolumn0.xcell0.q) v(xslice3.xcolumn0.xcell0.qb) v(pre_b)

.control
set num_threads=1

* Steps of at most 20 ps keep the margin within about 3 ps of a run at
* reltol=1e-4. Steps of 35 and 50 ps moved it by up to 15 ps.
tran 20p 14.5n

set wr_singlescale
set wr_vecnames
wrdata write_margin.data v(vdd) v(clk) v(wl0_3) v(xslice3.xcolumn0.xcell0.q) v(xslice3.xcolumn0.xcell0.qb) v(pre_b)
quit 0
.endc

.end
