* ==============================================================================
* write_driver.spice -- data-line driver of one bit
* ==============================================================================
* Both data lines idle high, so an open write mux never pulls a bitline.

.subckt write_driver d we_en wd wdb vdd vss

* data inverter
XMP1 d_b d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet for a balanced edge
XMN1 d_b d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* wd low when writing 0
XMN2 wd  d_b   n1  vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack in series with the 1.5 um mux device
XMN3 n1  we_en vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ equal to XMN2
XMP2 wd  d_b   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ only holds the idle level
XMP3 wd  we_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XMP2

* wdb low when writing 1
XMN4 wdb d     n2  vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ equal to XMN2
XMN5 n2  we_en vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ equal to XMN2
XMP4 wdb d     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XMP2
XMP5 wdb we_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to XMP2

.ends write_driver
