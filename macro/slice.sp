* ==============================================================================
* slice.sp -- one data bit, four columns and periphery
* ==============================================================================

.include macro/column.sp

* ------------------------------------------------------------------------------
* Mux, write driver, sense amplifier and output latch of one bit
* ------------------------------------------------------------------------------

.subckt slice_io bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3
+ rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ se we_en d rd pre_b q sbl sblb vdd vss

Xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3
+ rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ sbl sblb wd wdb vdd vss col_mux
Xwrite d we_en wd wdb vdd vss write_driver
Xbuffer se sae vdd vss se_buffer
Xsense sbl sblb sae r0 r1 vdd vss sense_amp

* The amplifier's inner nodes are restored through this pair, one pass gate
* away, and not through the read mux from the bitline precharge. After a write
* the reset comes late, and at ss_cold the long path left the node that had
* resolved low about 50 mV short at the next clock edge.
Xinput sbl sblb pre_b vdd precharge

Xout r0 r1 rd q vdd vss dout_latch

.ends slice_io

* ------------------------------------------------------------------------------
* Slice
* ------------------------------------------------------------------------------

.subckt slice wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ pre_b se we_en d rd q vdd vss

Xcolumn0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b vdd vss column
Xcolumn1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b vdd vss column
Xcolumn2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b vdd vss column
Xcolumn3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b vdd vss column

Xio bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3
+ rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ se we_en d rd pre_b q sbl sblb vdd vss slice_io

.ends slice
