* ==============================================================================
* predecode_line.spice -- static predecode line, AND of two address bits
* ==============================================================================

.subckt predecode_line a b pl vdd vss

XNa  pl_b     a        s        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static line, 2x for the stack
XNb  s        b        vss      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the device above
XPa  pl_b     a        vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPb  pl_b     b        vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the device above
XPi  pl       pl_b     vdd      vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four row gates, static before rclk
XNi  pl       pl_b     vss      vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ half the pfet

.ends predecode_line
