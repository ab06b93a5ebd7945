poise_sram short read for the model
* ==============================================================================
* read.sp -- two writes and two reads of the macro at trim code 1
* ==============================================================================
* Word 21 (row 5, group 1) is written 0101 and word 42 (row 10, group 2)
* 1010 on the edges at 8 and 13 ns, then both are read at 18 and 23 ns.
* Every input moves 0.2 ns after an edge. The column lines of the two words
* are saved besides the sense inputs, since the model starts from their levels.
* The dummy wordline is taken at the gate of the replica cell that conducts
* at every code, at the far end of the column's riser, so that t_dbl holds
* no wordline delay.

.include macro/poise_sram.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd  vdd  0 pwl(0 0 2n {vdd})
vdrv vdrv 0 pwl(0 0 2n {vdd})

* ------------------------------------------------------------------------------
* Macro and loads
* ------------------------------------------------------------------------------
xsram clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 trim1 trim0 q3 q2 q1 q0 vdd 0 poise_sram

xldq0 clk q0 0 0 vdrv vdrv ldq0 sky130_fd_sc_hd__dfxtp_1
xldq1 clk q1 0 0 vdrv vdrv ldq1 sky130_fd_sc_hd__dfxtp_1
xldq2 clk q2 0 0 vdrv vdrv ldq2 sky130_fd_sc_hd__dfxtp_1
xldq3 clk q3 0 0 vdrv vdrv ldq3 sky130_fd_sc_hd__dfxtp_1
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f

* ------------------------------------------------------------------------------
* Clock, edges at 3, 8, 13, 18 and 23 ns
* ------------------------------------------------------------------------------
vclk clk_src 0 pulse(0 {vdd} 3n 100p 100p 2.4n 5n)
xbufclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Controls and trim code 1
* ------------------------------------------------------------------------------
vcen cen_src 0 pwl(0 {vdd} 3.2n {vdd} 3.3n 0 23.2n 0 23.3n {vdd})
xbufcen cen_src 0 0 vdrv vdrv cen sky130_fd_sc_hd__buf_2
vwen wen_src 0 pwl(0 {vdd} 3.2n {vdd} 3.3n 0 13.2n 0 13.3n {vdd})
xbufwen wen_src 0 0 vdrv vdrv wen sky130_fd_sc_hd__buf_2
vtrim1 trim1_src 0 0
xbuftrim1 trim1_src 0 0 vdrv vdrv trim1 sky130_fd_sc_hd__buf_2
vtrim0 trim0_src 0 {vdd}
xbuftrim0 trim0_src 0 0 vdrv vdrv trim0 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Address and data, word 21 and word 42 in turn
* ------------------------------------------------------------------------------
va5 a5_src 0 pwl(0 0  8.2n 0  8.3n {vdd}  13.2n {vdd}  13.3n 0  18.2n 0  18.3n {vdd})
xbufa5 a5_src 0 0 vdrv vdrv a5 sky130_fd_sc_hd__buf_2
va4 a4_src 0 pwl(0 {vdd}  8.2n {vdd}  8.3n 0  13.2n 0  13.3n {vdd}  18.2n {vdd}  18.3n 0)
xbufa4 a4_src 0 0 vdrv vdrv a4 sky130_fd_sc_hd__buf_2
va3 a3_src 0 pwl(0 0  8.2n 0  8.3n {vdd}  13.2n {vdd}  13.3n 0  18.2n 0  18.3n {vdd})
xbufa3 a3_src 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
va2 a2_src 0 pwl(0 {vdd}  8.2n {vdd}  8.3n 0  13.2n 0  13.3n {vdd}  18.2n {vdd}  18.3n 0)
xbufa2 a2_src 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
va1 a1_src 0 pwl(0 0  8.2n 0  8.3n {vdd}  13.2n {vdd}  13.3n 0  18.2n 0  18.3n {vdd})
xbufa1 a1_src 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
va0 a0_src 0 pwl(0 {vdd}  8.2n {vdd}  8.3n 0  13.2n 0  13.3n {vdd}  18.2n {vdd}  18.3n 0)
xbufa0 a0_src 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
vd3 d3_src 0 pwl(0 0  8.2n 0  8.3n {vdd}  13.2n {vdd}  13.3n 0  18.2n 0  18.3n {vdd})
xbufd3 d3_src 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_2
vd2 d2_src 0 pwl(0 {vdd}  8.2n {vdd}  8.3n 0  13.2n 0  13.3n {vdd}  18.2n {vdd}  18.3n 0)
xbufd2 d2_src 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_2
vd1 d1_src 0 pwl(0 0  8.2n 0  8.3n {vdd}  13.2n {vdd}  13.3n 0  18.2n 0  18.3n {vdd})
xbufd1 d1_src 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2
vd0 d0_src 0 pwl(0 {vdd}  8.2n {vdd}  8.3n 0  13.2n 0  13.3n {vdd}  18.2n {vdd}  18.3n 0)
xbufd0 d0_src 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(xsram.xperiphery.xedge.xreplica.dwl__label0xt8)
+ v(xsram.xperiphery.dbl)
+ v(xsram.xslice0.xio.sae) v(xsram.xslice1.xio.sae) v(xsram.xslice2.xio.sae)
+ v(xsram.xslice3.xio.sae)
+ v(xsram.wl5_0) v(xsram.wl5_1) v(xsram.wl5_2) v(xsram.wl5_3)
+ v(xsram.wl10_0) v(xsram.wl10_1) v(xsram.wl10_2) v(xsram.wl10_3)
+ v(xsram.xslice0.sbl) v(xsram.xslice0.sblb) v(xsram.xslice1.sbl) v(xsram.xslice1.sblb)
+ v(xsram.xslice2.sbl) v(xsram.xslice2.sblb) v(xsram.xslice3.sbl) v(xsram.xslice3.sblb)
+ v(xsram.xslice0.bl1) v(xsram.xslice0.blb1) v(xsram.xslice0.bl2) v(xsram.xslice0.blb2)
+ v(xsram.xslice1.bl1) v(xsram.xslice1.blb1) v(xsram.xslice1.bl2) v(xsram.xslice1.blb2)
+ v(xsram.xslice2.bl1) v(xsram.xslice2.blb1) v(xsram.xslice2.bl2) v(xsram.xslice2.blb2)
+ v(xsram.xslice3.bl1) v(xsram.xslice3.blb1) v(xsram.xslice3.bl2) v(xsram.xslice3.blb2)

.option reltol=3e-4

.control
set num_threads=1
tran 50p 27n 0 50p
set wr_singlescale
set wr_vecnames
let dwl = v("xsram.xperiphery.xedge.xreplica.dwl__label0xt8")
let dbl = v("xsram.xperiphery.dbl")
let se0 = v("xsram.xslice0.xio.sae")
let se1 = v("xsram.xslice1.xio.sae")
let se2 = v("xsram.xslice2.xio.sae")
let se3 = v("xsram.xslice3.xio.sae")
let wla0 = v("xsram.wl5_0")
let wla1 = v("xsram.wl5_1")
let wla2 = v("xsram.wl5_2")
let wla3 = v("xsram.wl5_3")
let wlb0 = v("xsram.wl10_0")
let wlb1 = v("xsram.wl10_1")
let wlb2 = v("xsram.wl10_2")
let wlb3 = v("xsram.wl10_3")
let bl0 = v("xsram.xslice0.sbl")
let blb0 = v("xsram.xslice0.sblb")
let bl1 = v("xsram.xslice1.sbl")
let blb1 = v("xsram.xslice1.sblb")
let bl2 = v("xsram.xslice2.sbl")
let blb2 = v("xsram.xslice2.sblb")
let bl3 = v("xsram.xslice3.sbl")
let blb3 = v("xsram.xslice3.sblb")
let cola0 = v("xsram.xslice0.bl1")
let colba0 = v("xsram.xslice0.blb1")
let colb0 = v("xsram.xslice0.bl2")
let colbb0 = v("xsram.xslice0.blb2")
let cola1 = v("xsram.xslice1.bl1")
let colba1 = v("xsram.xslice1.blb1")
let colb1 = v("xsram.xslice1.bl2")
let colbb1 = v("xsram.xslice1.blb2")
let cola2 = v("xsram.xslice2.bl1")
let colba2 = v("xsram.xslice2.blb1")
let colb2 = v("xsram.xslice2.bl2")
let colbb2 = v("xsram.xslice2.blb2")
let cola3 = v("xsram.xslice3.bl1")
let colba3 = v("xsram.xslice3.blb1")
let colb3 = v("xsram.xslice3.bl2")
let colbb3 = v("xsram.xslice3.blb2")
wrdata read.data clk q0 q1 q2 q3 dwl dbl se0 se1 se2 se3 wla0 wla1 wla2 wla3 wlb0 wlb1 wlb2 wlb3 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cola0 colba0 colb0 colbb0 cola1 colba1 colb1 colbb1 cola2 colba2 colb2 colbb2 cola3 colba3 colb3 colbb3
.endc

.end
