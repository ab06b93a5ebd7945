* ==============================================================================
* wl_driver.spice -- wordline driver, gated AND of two inputs
* ==============================================================================

.subckt wl_driver in en wl vdd vss

* gate stage
XMN1 mid in  x1  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ stacked pair, drives 9 um of inverter gate
XMN2 x1  en  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ en settles first, so the lower device
XMP1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ pulls mid up to end the pulse
XMP2 mid en  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 2x XMP1, the kill raises mid fast

* output stage
XMP3 wl  mid vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 30 fF wordline and wire
XMN3 wl  mid vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ fast fall once the amplifiers fire

.ends wl_driver
