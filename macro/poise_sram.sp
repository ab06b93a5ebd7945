* ==============================================================================
* poise_sram.sp -- 256-bit macro, top level
* ==============================================================================

.include macro/periphery.sp
.include macro/slice.sp

.subckt poise_sram clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0
+ trim1 trim0 q3 q2 q1 q0 vdd vss

Xperiphery clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 trim1 trim0
+ wl0_0 wl1_0 wl2_0 wl3_0 wl4_0 wl5_0 wl6_0 wl7_0 wl8_0 wl9_0 wl10_0 wl11_0 wl12_0 wl13_0 wl14_0 wl15_0
+ wl0_1 wl1_1 wl2_1 wl3_1 wl4_1 wl5_1 wl6_1 wl7_1 wl8_1 wl9_1 wl10_1 wl11_1 wl12_1 wl13_1 wl14_1 wl15_1
+ wl0_2 wl1_2 wl2_2 wl3_2 wl4_2 wl5_2 wl6_2 wl7_2 wl8_2 wl9_2 wl10_2 wl11_2 wl12_2 wl13_2 wl14_2 wl15_2
+ wl0_3 wl1_3 wl2_3 wl3_3 wl4_3 wl5_3 wl6_3 wl7_3 wl8_3 wl9_3 wl10_3 wl11_3 wl12_3 wl13_3 wl14_3 wl15_3
+ rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ pre_b se_0 se_1 se_2 se_far we_en rd dq0 dq1 dq2 dq3 vdd vss periphery

* ------------------------------------------------------------------------------
* Column slices
* ------------------------------------------------------------------------------

Xslice0 wl0_0 wl1_0 wl2_0 wl3_0 wl4_0 wl5_0 wl6_0 wl7_0
+ wl8_0 wl9_0 wl10_0 wl11_0 wl12_0 wl13_0 wl14_0 wl15_0
+ rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ pre_b se_0 we_en dq0 rd q0 vdd vss slice
Xslice1 wl0_1 wl1_1 wl2_1 wl3_1 wl4_1 wl5_1 wl6_1 wl7_1
+ wl8_1 wl9_1 wl10_1 wl11_1 wl12_1 wl13_1 wl14_1 wl15_1
+ rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ pre_b se_1 we_en dq1 rd q1 vdd vss slice
Xslice2 wl0_2 wl1_2 wl2_2 wl3_2 wl4_2 wl5_2 wl6_2 wl7_2
+ wl8_2 wl9_2 wl10_2 wl11_2 wl12_2 wl13_2 wl14_2 wl15_2
+ rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ pre_b se_2 we_en dq2 rd q2 vdd vss slice
Xslice3 wl0_3 wl1_3 wl2_3 wl3_3 wl4_3 wl5_3 wl6_3 wl7_3
+ wl8_3 wl9_3 wl10_3 wl11_3 wl12_3 wl13_3 wl14_3 wl15_3
+ rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ pre_b se_far we_en dq3 rd q3 vdd vss slice

.ends poise_sram
