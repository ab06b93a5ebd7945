* ==============================================================================
* predecode_clock.spice -- predecoded clock, NAND4 of rclk, ce and two bits
* ==============================================================================
* The row clock enters at the top of the stack, since it arrives last.

.subckt predecode_clock rclk ce a b pclk vdd vss

XN0  pclk_b   rclk     s1       vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four in series, 1.5 um each
XN1  s1       ce       s2       vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ equal to the stack above
XN2  s2       a        s3       vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ equal to the stack above
XN3  s3       b        vss      vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ equal to the stack above
XP0  pclk_b   rclk     vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of four in parallel, minimum
XP1  pclk_b   ce       vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XP2  pclk_b   a        vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XP3  pclk_b   b        vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XPi  pclk     pclk_b   vdd      vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four row gates and wire
XNi  pclk     pclk_b   vss      vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the pfet

.ends predecode_clock
