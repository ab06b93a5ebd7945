* ==============================================================================
* sense_slice.inc -- one read slice for the amplifier benches
* ==============================================================================
* Included by offset.sp and hazard.sp, which set dv, cbl and tdis and
* supply vdd and vss.

.include macro/slice.sp

* ------------------------------------------------------------------------------
* Bench drivers
* ------------------------------------------------------------------------------

.subckt bench_inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ fanout near 3
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18 $ fanout near 3
.ends bench_inverter

.subckt bench_driver in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18 $ about 50 ps edge into one slice
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78 $ about 50 ps edge into one slice
.ends bench_driver

* static selects and levels
vhigh high_src vss {vdd}
vlow  low_src  vss 0
xtie_rsel0 high_src rsel_b0 vdd vss bench_inverter
xtie_rsel1 low_src  rsel_b1 vdd vss bench_inverter
xtie_rsel2 low_src  rsel_b2 vdd vss bench_inverter
xtie_rsel3 low_src  rsel_b3 vdd vss bench_inverter
xtie_wsel0 high_src wsel0   vdd vss bench_inverter
xtie_wsel1 high_src wsel1   vdd vss bench_inverter
xtie_wsel2 high_src wsel2   vdd vss bench_inverter
xtie_wsel3 high_src wsel3   vdd vss bench_inverter
xtie_we    high_src we_en   vdd vss bench_inverter
xtie_d     high_src d       vdd vss bench_inverter
xtie_rd    low_src  rd      vdd vss bench_inverter
xtie_wl    high_src wl_off  vdd vss bench_inverter

* precharge ends at 0.3 ns
vpre pre_src vss pwl(0 0 0.30n 0 0.32n {vdd})
xpre1 pre_src pre_n vdd vss bench_inverter
xpre2 pre_n   pre_b vdd vss bench_driver

* sense-enable at 0.8 ns
vse se_src vss pulse(0 {vdd} 0.80n 100p 100p 10n 20n)
xse1 se_src se_n vdd vss bench_inverter
xse2 se_n   se   vdd vss bench_driver

* ------------------------------------------------------------------------------
* Columns, every wordline off
* ------------------------------------------------------------------------------
* The read column is the macro's own. The other three sit behind mux devices
* that stay off, so each line of theirs is its drawn bitline's capacitance,
* which keeps the mismatch run short.

xcol0 bl0 blb0 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off pre_b vdd vss column
xpre_col1 bl1 blb1 pre_b vdd precharge
xpre_col2 bl2 blb2 pre_b vdd precharge
xpre_col3 bl3 blb3 pre_b vdd precharge
cbl1  bl1  vss {cbl}
cblb1 blb1 vss {cbl}
cbl2  bl2  vss {cbl}
cblb2 blb2 vss {cbl}
cbl3  bl3  vss {cbl}
cblb3 blb3 vss {cbl}

* The read cell's current is set so that cbl would fall by dv in tdis; the
* benches read the input at the amplifier pins, so cbl only scales it.
ibl  bl0  vss pulse(0 {cbl*max(-dv, 0)/tdis} 0.40n 20p 20p {tdis-20p} 10n)
iblb blb0 vss pulse(0 {cbl*max(dv, 0)/tdis}  0.40n 20p 20p {tdis-20p} 10n)

* ------------------------------------------------------------------------------
* Mux, write driver, amplifier and output latch
* ------------------------------------------------------------------------------

xio bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3
+ rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ se we_en d rd pre_b q sbl sblb vdd vss slice_io
cq q vss 10f
