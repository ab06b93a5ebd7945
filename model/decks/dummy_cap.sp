poise_sram dummy bitline capacitance
* ==============================================================================
* dummy_cap.sp -- dummy bitline capacitance from a known current
* ==============================================================================
* The dummy row is low and the replica cells are off. The control is present
* for its detector, which loads the dummy bitline. Its outputs are left open,
* so det lacks the sense-enable driver's input here, which changes the
* detector's feedback onto the dummy bitline as det rises.

.include macro/array_edge.sp

vdd vdd 0 {vdd}
vlow low 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 {vdd}
vpre pre_b 0 pwl(0 0 1n 0 1.05n {vdd})

Xedge low low low low dbl trim1 trim0 pre_b vdd 0 array_edge

Xcontrol low low low low low low low low low low low low low
+ dbl low low
+ cki cki_b ctl_pre_b ctl_pre_dbl_b det skew_in wl_en0 wl_en1 wl_en2 wl_en3 wl_en_edge
+ ce rd ra5 ra4 ra3 ra2
+ rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3 we_en
+ dq3 dq2 dq1 dq0 vdd 0 control

idbl dbl 0 pwl(0 0 1.2n 0 1.25n 200u)

* Steps of 5 ps gave C_dbl within 0.01 % of 1 ps steps at tt.
.tran 1p 1.7n 0 5p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata dummy_cap.data v(dbl)
.endc

.end
