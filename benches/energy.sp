poise_sram read energy testbench
* ==============================================================================
* energy.sp -- supply energy of back-to-back reads
* ==============================================================================
* Two writes, then reads that alternate between words (0, 0) = 1010 and
* (1, 1) = 0101, so every q bit toggles. Energy is the charge drawn from the
* macro's own supply over the eight reads from 35 ns, times vdd. The bench's
* buffers and loads run from vdrv and are not counted.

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
* Inputs, through kit buffers
* ------------------------------------------------------------------------------
* edges every 5 ns from 10 ns; writes at 15 and 20 ns, reads from 25 ns
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 2.4n 5n)
xbclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2

vcen cen_src 0 pwl(0 {vdd} 10.2n {vdd} 10.3n 0)
vwen wen_src 0 pwl(0 {vdd} 10.2n {vdd} 10.3n 0 20.2n 0 20.3n {vdd})
vodd odd_src 0 pwl(0 0 15.2n 0 15.3n {vdd} 20.2n {vdd} 20.3n 0 25.2n 0 25.3n {vdd}
+ 30.2n {vdd} 30.3n 0 35.2n 0 35.3n {vdd} 40.2n {vdd} 40.3n 0 45.2n 0 45.3n {vdd}
+ 50.2n {vdd} 50.3n 0 55.2n 0 55.3n {vdd} 60.2n {vdd} 60.3n 0 65.2n 0 65.3n {vdd}
+ 70.2n {vdd} 70.3n 0)
vdata data_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 15.2n {vdd} 15.3n 0)
vdatab datab_src 0 pwl(0 0 15.2n 0 15.3n {vdd})
vlow low_src 0 0
vhigh high_src 0 {vdd}

xbcen  cen_src   0 0 vdrv vdrv cen   sky130_fd_sc_hd__buf_2
xbwen  wen_src   0 0 vdrv vdrv wen   sky130_fd_sc_hd__buf_2
xba5   low_src   0 0 vdrv vdrv a5    sky130_fd_sc_hd__buf_2
xba4   low_src   0 0 vdrv vdrv a4    sky130_fd_sc_hd__buf_2
xba3   low_src   0 0 vdrv vdrv a3    sky130_fd_sc_hd__buf_2
xba2   odd_src   0 0 vdrv vdrv a2    sky130_fd_sc_hd__buf_2
xba1   low_src   0 0 vdrv vdrv a1    sky130_fd_sc_hd__buf_2
xba0   odd_src   0 0 vdrv vdrv a0    sky130_fd_sc_hd__buf_2
xbd3   data_src  0 0 vdrv vdrv d3    sky130_fd_sc_hd__buf_2
xbd2   datab_src 0 0 vdrv vdrv d2    sky130_fd_sc_hd__buf_2
xbd1   data_src  0 0 vdrv vdrv d1    sky130_fd_sc_hd__buf_2
xbd0   datab_src 0 0 vdrv vdrv d0    sky130_fd_sc_hd__buf_2
xbtrim1 low_src  0 0 vdrv vdrv trim1 sky130_fd_sc_hd__buf_2
xbtrim0 high_src 0 0 vdrv vdrv trim0 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(vdd) i(vdd) v(q0) v(q1)

* Sense-enable moved by up to 35 ps from cycle to cycle at the default
* tolerance.
.option reltol=3e-4

.control
set num_threads=1
tran 50p 76n 0 100p

let supply = v(vdd)[length(v(vdd)) - 1]
meas tran charge integ i(vdd) from=34.7n to=74.7n
meas tran q0_last find v(q0) at=74.5n
meas tran q1_last find v(q1) at=74.5n

let energy_pj = -charge * supply * 1e12 / 8
let reads_ok = (q0_last gt supply / 2) and (q1_last lt supply / 2)
if reads_ok eq 0
  echo "Error: the last read returned the wrong word, so the energy is not of a read"
  quit 1
end
echo "read_energy_pj = $&energy_pj"
.endc

.end
