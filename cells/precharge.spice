* ==============================================================================
* precharge.spice -- bitline precharge and equalize
* ==============================================================================

.subckt precharge bl blb pre_b vdd

XMP1 bl  pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ restores 0.7 V on 15 fF in about 150 ps
XMP2 blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ equal to XMP1
XMP3 bl  pre_b blb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equalizer, removes the residual split

.ends precharge
