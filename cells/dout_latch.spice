* ==============================================================================
* dout_latch.spice -- read-data set-reset latch and q driver
* ==============================================================================
* The sense amplifier's outputs both idle low, so the latch holds q between
* reads without a capture edge.

.subckt dout_latch r0 r1 rd q vdd vss

* ------------------------------------------------------------------------------
* Set and reset
* ------------------------------------------------------------------------------

* The pull-down of set_b ends on r0 and that of rst_b on r1, so each asserts
* only while its own output leads the other by a threshold. Set and reset can
* then never assert together, and no current flows while r0 and r1 rise side by
* side near the flip point, where the losing output passes half supply.

* set, r1 above r0
XMN1 set_b r1 n1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the stack
XMN2 n1    rd r0  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XMN1
XMP1 set_b r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low input load on r1
XMP2 set_b rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* reset, r0 above r1
XMN3 rst_b r0 n2  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XMN1
XMN4 n2    rd r1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XMN1
XMP3 rst_b r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to XMP1
XMP4 rst_b rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to XMP1

* ------------------------------------------------------------------------------
* Cross-coupled NAND pair
* ------------------------------------------------------------------------------

XMN5 qi  set_b n3  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the stack
XMN6 n3  qn    vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XMN5
XMP5 qi  set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ sets qi within one gate delay
XMP6 qi  qn    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback only
XMN7 qn  rst_b n4  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XMN5
XMN8 n4  qi    vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XMN5
XMP7 qn  rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ equal to XMP5
XMP8 qn  qi    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to XMP6

* ------------------------------------------------------------------------------
* q driver
* ------------------------------------------------------------------------------

XMP9 q qn vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 fF plus a flip-flop input
XMN9 q qn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMP9

.ends dout_latch
