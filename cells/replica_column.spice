* ==============================================================================
* replica_column.spice -- dummy bitline, replica cells and trim decode
* ==============================================================================
* Nine replica cells sit on the dummy wordline whatever the code, so its
* wiring never changes with trim. The code only sets which cells store 0 and
* discharge the dummy bitline: 6, 4, 2 or 1 for codes 0 to 3. The dummy
* bitline is folded over one and a half cell columns, and 16 held-off
* bitcells add their junctions and wire to it.

.subckt replica_column dwl dbl trim1 trim0 vdd vss

* ------------------------------------------------------------------------------
* Trim decode
* ------------------------------------------------------------------------------

* trim1 inverter
XMP1 en5 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, size is not critical
XMN1 en5 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* nand, on below code 3
XMP2 en4 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, size is not critical
XMP3 en4 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XMP2
XMN2 en4 trim1 n1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the stack
XMN3 n1  trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XMN2

* nor, on at code 0
XMP4 n2  trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x for the stack
XMP5 en6 trim0 n2  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ equal to XMP4
XMN4 en6 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMN5 en6 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* ------------------------------------------------------------------------------
* Replica cells
* ------------------------------------------------------------------------------
* Each is the read half of a bitcell with its inner gate node driven by the
* decode: access, driver and pull-up at the bitcell's own sizes.

* rows 0 to 2 on vss, never read but load the dummy wordline
XMA0 dbl dwl  rq0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access
XMD0 rq0 vss  vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ bitcell driver
XMU0 rq0 vss  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell pull-up
XMA1 dbl dwl  rq1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XMD1 rq1 vss  vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ as above
XMU1 rq1 vss  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XMA2 dbl dwl  rq2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XMD2 rq2 vss  vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ as above
XMU2 rq2 vss  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above

* rows 3 and 4 on en6, read at code 0 only
XMA3 dbl dwl  rq3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XMD3 rq3 en6  vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ as above
XMU3 rq3 en6  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XMA4 dbl dwl  rq4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XMD4 rq4 en6  vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ as above
XMU4 rq4 en6  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above

* rows 5 and 6 on en5, read at codes 0 and 1
XMA5 dbl dwl  rq5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XMD5 rq5 en5  vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ as above
XMU5 rq5 en5  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XMA6 dbl dwl  rq6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XMD6 rq6 en5  vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ as above
XMU6 rq6 en5  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above

* row 7 on en4, off at code 3
XMA7 dbl dwl  rq7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XMD7 rq7 en4  vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ as above
XMU7 rq7 en4  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above

* row 8 on vdd, reads at every code
XMA8 dbl dwl  rq8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XMD8 rq8 vdd  vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ as above
XMU8 rq8 vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above

* ------------------------------------------------------------------------------
* Cells held off
* ------------------------------------------------------------------------------

XOFF0  dbl dblb vss vdd vss bitcell
XOFF1  dbl dblb vss vdd vss bitcell
XOFF2  dbl dblb vss vdd vss bitcell
XOFF3  dbl dblb vss vdd vss bitcell
XOFF4  dbl dblb vss vdd vss bitcell
XOFF5  dbl dblb vss vdd vss bitcell
XOFF6  dbl dblb vss vdd vss bitcell
XOFF7  dbl dblb vss vdd vss bitcell
XOFF8  dbl dblb vss vdd vss bitcell
XOFF9  dbl dblb vss vdd vss bitcell
XOFF10 dbl dblb vss vdd vss bitcell
XOFF11 dbl dblb vss vdd vss bitcell
XOFF12 dbl dblb vss vdd vss bitcell
XOFF13 dbl dblb vss vdd vss bitcell
XOFF14 dbl dblb vss vdd vss bitcell
XOFF15 dbl dblb vss vdd vss bitcell

* far bitline of the held-off cells
XMP6 dblb vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the unused side at vdd

.ends replica_column
