* ==============================================================================
* precharge.spice -- bitline precharge and equalize
* ==============================================================================

.subckt precharge bl blb pre_b vdd

XMP1 bl  pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ refills the amplifier's nodes through the mux within the idle time at ss_cold
XMP2 blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ equal to XMP1
XMP3 bl  pre_b blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equalizer, removes the residual split

.ends precharge
