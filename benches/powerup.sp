poise_sram power-up testbench
* ==============================================================================
* powerup.sp -- first write and read from every forced control state
* ==============================================================================
* Each run starts with the cycle flip-flop, the write window and the dummy
* bitline forced by .ic to one of eight states, writes 1001 to word (3, 2)
* at the first clock edge and reads it at the second. errors counts the bits
* read wrong in each of the eight runs.

.include macro/poise_sram.sp

.param cycle_state=0 window_state=0 dummy_state=1
.ic v(xsram.xperiphery.xcontrol.cyc)={vdd*cycle_state} v(xsram.xperiphery.xcontrol.window)={vdd*window_state}
+ v(xsram.xperiphery.dbl)={vdd*dummy_state}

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
* edges at 3 and 8 ns; write (3, 2) := 1001, then read it
vclk clk_src 0 pulse(0 {vdd} 3n 100p 100p 2.4n 5n)
xbclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2

vwen wen_src 0 pwl(0 0 3.2n 0 3.3n {vdd})
vd1 d1_src 0 pwl(0 0 3.2n 0 3.3n {vdd})
vlow low_src 0 0
vhigh high_src 0 {vdd}

xbcen  low_src  0 0 vdrv vdrv cen   sky130_fd_sc_hd__buf_2
xbwen  wen_src  0 0 vdrv vdrv wen   sky130_fd_sc_hd__buf_2
xba5   low_src  0 0 vdrv vdrv a5    sky130_fd_sc_hd__buf_2
xba4   low_src  0 0 vdrv vdrv a4    sky130_fd_sc_hd__buf_2
xba3   high_src 0 0 vdrv vdrv a3    sky130_fd_sc_hd__buf_2
xba2   high_src 0 0 vdrv vdrv a2    sky130_fd_sc_hd__buf_2
xba1   high_src 0 0 vdrv vdrv a1    sky130_fd_sc_hd__buf_2
xba0   low_src  0 0 vdrv vdrv a0    sky130_fd_sc_hd__buf_2
xbd3   high_src 0 0 vdrv vdrv d3    sky130_fd_sc_hd__buf_2
xbd2   d1_src   0 0 vdrv vdrv d2    sky130_fd_sc_hd__buf_2
xbd1   d1_src   0 0 vdrv vdrv d1    sky130_fd_sc_hd__buf_2
xbd0   high_src 0 0 vdrv vdrv d0    sky130_fd_sc_hd__buf_2
xbtrim1 low_src  0 0 vdrv vdrv trim1 sky130_fd_sc_hd__buf_2
xbtrim0 high_src 0 0 vdrv vdrv trim0 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(vdd) v(q0) v(q1) v(q2) v(q3)

* At the default tolerance the first read at ff_hot flipped with the step
* limit, since the wordline and its kill are close there. With device bypass
* every state still read right at tt and ff_hot.
.option reltol=3e-4 bypass=1

.control
set num_threads=1
foreach cycle 0 1
  foreach window 0 1
    foreach dummy 0 1
      alterparam cycle_state = $cycle
      alterparam window_state = $window
      alterparam dummy_state = $dummy
      reset
      tran 50p 12.1n 0 100p
      * q is read 4 ns after the read's edge, twice the slowest access
      let half = v(vdd)[0] / 2
      meas tran b0 find v(q0) at=12n
      meas tran b1 find v(q1) at=12n
      meas tran b2 find v(q2) at=12n
      meas tran b3 find v(q3) at=12n
      let wrong = (b0 lt half) + (b1 gt half) + (b2 gt half) + (b3 lt half)
      echo "state cycle $cycle window $window dummy $dummy"
      echo "errors = $&wrong"
    end
  end
end
.endc

.end
