poise_sram detector threshold
* ==============================================================================
* trip.sp -- detector threshold on the dummy bitline
* ==============================================================================

* A 400 ns ramp stands in for a DC sweep, which stepped gmin at every point
* through the control's flip-flops and took minutes a corner.
vdd vdd 0 {vdd}
vlow low 0 0
vdbl dbl 0 pwl(0 {vdd} 1n {vdd} 401n 0)

Xcontrol low low low low low low low low low low low low low
+ dbl low low
+ cki cki_b pre_b pre_dbl_b det skew_in wl_en0 wl_en1 wl_en2 wl_en3 wl_en_edge
+ ce rd ra5 ra4 ra3 ra2
+ rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3 we_en
+ dq3 dq2 dq1 dq0 vdd 0 control

.control
set num_threads=1
tran 200p 401n 0 200p
set wr_singlescale
set wr_vecnames
wrdata trip.data v(dbl) v(det)
.endc

.end
