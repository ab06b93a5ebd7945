* ==============================================================================
* periphery.sp -- control, decode, drivers and array edge
* ==============================================================================
* Everything of the macro but its four column slices, so that a bench can
* keep the real timing loop and fewer slices.

.include macro/row_decoder.sp
.include macro/wordline.sp
.include macro/array_edge.sp

.subckt periphery clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 trim1 trim0
+ wl0_0 wl1_0 wl2_0 wl3_0 wl4_0 wl5_0 wl6_0 wl7_0 wl8_0 wl9_0 wl10_0 wl11_0 wl12_0 wl13_0 wl14_0 wl15_0
+ wl0_1 wl1_1 wl2_1 wl3_1 wl4_1 wl5_1 wl6_1 wl7_1 wl8_1 wl9_1 wl10_1 wl11_1 wl12_1 wl13_1 wl14_1 wl15_1
+ wl0_2 wl1_2 wl2_2 wl3_2 wl4_2 wl5_2 wl6_2 wl7_2 wl8_2 wl9_2 wl10_2 wl11_2 wl12_2 wl13_2 wl14_2 wl15_2
+ wl0_3 wl1_3 wl2_3 wl3_3 wl4_3 wl5_3 wl6_3 wl7_3 wl8_3 wl9_3 wl10_3 wl11_3 wl12_3 wl13_3 wl14_3 wl15_3
+ rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ pre_b se_0 se_1 se_2 se_far we_en rd dq0 dq1 dq2 dq3 vdd vss

* ------------------------------------------------------------------------------
* Control and decode
* ------------------------------------------------------------------------------

Xcontrol clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0
+ dbl se_far rclk
+ cki cki_b pre_b pre_dbl_b det skew_in wl_en0 wl_en1 wl_en2 wl_en3 wl_en_edge
+ ce rd ra5 ra4 ra3 ra2
+ rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3 we_en
+ dq3 dq2 dq1 dq0 vdd vss control
Xdecoder rclk cki ce ra5 ra4 ra3 ra2
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ drow vdd vss row_decoder

* precharge line across 17 columns
Cpre pre_b vss 20.0f

* column selects across four slices
Crsel0 rsel_b0 vss 5.0f
Crsel1 rsel_b1 vss 5.0f
Crsel2 rsel_b2 vss 5.0f
Crsel3 rsel_b3 vss 5.0f
Cwsel0 wsel0   vss 5.0f
Cwsel1 wsel1   vss 5.0f
Cwsel2 wsel2   vss 5.0f
Cwsel3 wsel3   vss 5.0f

* ------------------------------------------------------------------------------
* Wordlines
* ------------------------------------------------------------------------------

* kill nets, four drivers each along the decoder
Cwl_en0 wl_en0 vss 6.0f
Cwl_en1 wl_en1 vss 6.0f
Cwl_en2 wl_en2 vss 6.0f
Cwl_en3 wl_en3 vss 6.0f

Xrow0  row0  wl_en0 wl0_0  wl0_1  wl0_2  wl0_3  vdd vss wordline
Xrow1  row1  wl_en1 wl1_0  wl1_1  wl1_2  wl1_3  vdd vss wordline
Xrow2  row2  wl_en2 wl2_0  wl2_1  wl2_2  wl2_3  vdd vss wordline
Xrow3  row3  wl_en3 wl3_0  wl3_1  wl3_2  wl3_3  vdd vss wordline
Xrow4  row4  wl_en0 wl4_0  wl4_1  wl4_2  wl4_3  vdd vss wordline
Xrow5  row5  wl_en1 wl5_0  wl5_1  wl5_2  wl5_3  vdd vss wordline
Xrow6  row6  wl_en2 wl6_0  wl6_1  wl6_2  wl6_3  vdd vss wordline
Xrow7  row7  wl_en3 wl7_0  wl7_1  wl7_2  wl7_3  vdd vss wordline
Xrow8  row8  wl_en0 wl8_0  wl8_1  wl8_2  wl8_3  vdd vss wordline
Xrow9  row9  wl_en1 wl9_0  wl9_1  wl9_2  wl9_3  vdd vss wordline
Xrow10 row10 wl_en2 wl10_0 wl10_1 wl10_2 wl10_3 vdd vss wordline
Xrow11 row11 wl_en3 wl11_0 wl11_1 wl11_2 wl11_3 vdd vss wordline
Xrow12 row12 wl_en0 wl12_0 wl12_1 wl12_2 wl12_3 vdd vss wordline
Xrow13 row13 wl_en1 wl13_0 wl13_1 wl13_2 wl13_3 vdd vss wordline
Xrow14 row14 wl_en2 wl14_0 wl14_1 wl14_2 wl14_3 vdd vss wordline
Xrow15 row15 wl_en3 wl15_0 wl15_1 wl15_2 wl15_3 vdd vss wordline

* ------------------------------------------------------------------------------
* Dummy wordline and array edge
* ------------------------------------------------------------------------------

* Twelve cells and the replica column's nine gates and riser make a row's
* load. The drawn decoder and driver slow a row's rise, so the dummy row takes
* two cells more than with their schematics.
Xdummy_row drow wl_en_edge dwl_0 dwl_1 dwl_2 dwl_3 vdd vss wordline
Xedge dwl_0 dwl_1 dwl_2 dwl_3 dbl trim1 trim0 pre_dbl_b vdd vss array_edge

* ------------------------------------------------------------------------------
* Sense-enable, a wordline's driver and load
* ------------------------------------------------------------------------------

* Sixteen cells of wordline wire. Each slice's se_buffer stands in for the
* access gates of its four cells. The reset and precharge-restart gates on
* se_far (3.4 um) are counted against the wire, and so are the drawn
* buffers' larger input and its wiring. The value was set by words runs at
* every corner, not derived.
Xsense_enable det vdd se_0 se_1 se_2 se_far vdd vss wordline cseg=1.4f

* ------------------------------------------------------------------------------
* Row-clock skew stage, a copy of the sense-enable path
* ------------------------------------------------------------------------------

* The drawn decoder came about 50 ps slower than its schematic (words bench at
* tt), so the skew wire is lightened to bring the row clock earlier. The value
* was set by words runs at every corner, not derived.
Xskew skew_in wl_en_edge skew_0 skew_1 skew_2 skew_3 vdd vss wordline cseg=1.4f

* The far buffer drives rclk as slice 3's buffer drives its amplifier. The
* other three are the wire's gate load and drive nothing.
Xskew_load0  skew_0 skew_idle0 vdd vss se_buffer
Xskew_load1  skew_1 skew_idle1 vdd vss se_buffer
Xskew_load2  skew_2 skew_idle2 vdd vss se_buffer
Xskew_buffer skew_3 rclk       vdd vss se_buffer

* decoder and window wire, so that the buffer sees an amplifier's se load
Crclk rclk vss 2.0f

.ends periphery
