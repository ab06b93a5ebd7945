* ==============================================================================
* row_and.spice -- row AND of the decoder, pclk at the top of the stack
* ==============================================================================

.subckt row_and pclk pl row vdd vss

XNa  row_b    pclk     s        vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 3 um of inverter, 2x for the stack
XNb  s        pl       vss      vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the device above
XPa  row_b    pclk     vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rise matched to the stack
XPb  row_b    pl       vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the device above
XPi  row      row_b    vdd      vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one wl_driver input
XNi  row      row_b    vss      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet

.ends row_and
