* ==============================================================================
* row_nand.spice -- row NAND alone, a row's load on the dummy clock
* ==============================================================================

.subckt row_nand pclk pl row_b vdd vss

XNa  row_b    pclk     s        vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in row_and
XNb  s        pl       vss      vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the device above
XPa  row_b    pclk     vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in row_and
XPb  row_b    pl       vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the device above

.ends row_nand
