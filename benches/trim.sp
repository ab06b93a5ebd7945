poise_sram trim testbench
* ==============================================================================
* trim.sp -- sense-enable delay from cki at each trim code
* ==============================================================================
* Idle cycles run the whole dummy loop, so sense-enable fires every cycle.
* The code steps 0, 1, 2, 3 on cycles 2 to 5 and moves 3 ns after the
* previous edge, once that cycle has reset. The supply is on from the
* operating point, and the first cycle runs before code 0 is timed, so every
* timed cycle follows a real one.

.include macro/poise_sram.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}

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
* Inputs, through kit buffers
* ------------------------------------------------------------------------------
* edges at 1, 6, 11, 16, 21 ns
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
xbclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2

* code 0 from the start, 1 from 9 ns, 2 from 14 ns, 3 from 19 ns
vtrim1 trim1_src 0 pwl(0 0 14n 0 14.1n {vdd})
vtrim0 trim0_src 0 pwl(0 0 9n 0 9.1n {vdd} 14n {vdd} 14.1n 0 19n 0 19.1n {vdd})
xbtrim1 trim1_src 0 0 vdrv vdrv trim1 sky130_fd_sc_hd__buf_2
xbtrim0 trim0_src 0 0 vdrv vdrv trim0 sky130_fd_sc_hd__buf_2

* idle cycles
vcen cen_src 0 {vdd}
xbcen cen_src 0 0 vdrv vdrv cen sky130_fd_sc_hd__buf_2
vlow low_src 0 0
xbwen low_src 0 0 vdrv vdrv wen sky130_fd_sc_hd__buf_2
xba5  low_src 0 0 vdrv vdrv a5  sky130_fd_sc_hd__buf_2
xba4  low_src 0 0 vdrv vdrv a4  sky130_fd_sc_hd__buf_2
xba3  low_src 0 0 vdrv vdrv a3  sky130_fd_sc_hd__buf_2
xba2  low_src 0 0 vdrv vdrv a2  sky130_fd_sc_hd__buf_2
xba1  low_src 0 0 vdrv vdrv a1  sky130_fd_sc_hd__buf_2
xba0  low_src 0 0 vdrv vdrv a0  sky130_fd_sc_hd__buf_2
xbd3  low_src 0 0 vdrv vdrv d3  sky130_fd_sc_hd__buf_2
xbd2  low_src 0 0 vdrv vdrv d2  sky130_fd_sc_hd__buf_2
xbd1  low_src 0 0 vdrv vdrv d1  sky130_fd_sc_hd__buf_2
xbd0  low_src 0 0 vdrv vdrv d0  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(vdd) v(xsram.xperiphery.cki) v(xsram.xslice3.xio.sae)

* Sense-enable moved by up to 35 ps from cycle to cycle at the default
* tolerance. Device bypass moved no delay by more than 0.1 ps at tt.
.option reltol=3e-4 bypass=1

.control
set num_threads=1
tran 50p 26n 0 100p

let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran d0 trig v(xsram.xperiphery.cki) val=$&half rise=1 td=5.5n targ v(xsram.xslice3.xio.sae) val=$&half rise=1 td=5.5n
meas tran d1 trig v(xsram.xperiphery.cki) val=$&half rise=1 td=10.5n targ v(xsram.xslice3.xio.sae) val=$&half rise=1 td=10.5n
meas tran d2 trig v(xsram.xperiphery.cki) val=$&half rise=1 td=15.5n targ v(xsram.xslice3.xio.sae) val=$&half rise=1 td=15.5n
meas tran d3 trig v(xsram.xperiphery.cki) val=$&half rise=1 td=20.5n targ v(xsram.xslice3.xio.sae) val=$&half rise=1 td=20.5n

let code0_ps = d0 * 1e12
let code1_ps = d1 * 1e12
let code2_ps = d2 * 1e12
let code3_ps = d3 * 1e12
let span = d3 / d0
let monotonic = (d1 gt d0) and (d2 gt d1) and (d3 gt d2)
echo "se_delay_code0_ps = $&code0_ps"
echo "se_delay_code1_ps = $&code1_ps"
echo "se_delay_code2_ps = $&code2_ps"
echo "se_delay_code3_ps = $&code3_ps"
echo "se_span = $&span"
echo "se_monotonic = $&monotonic"
.endc

.end
