* ==============================================================================
* se_buffer.spice -- sense-enable buffer, one per column slice
* ==============================================================================

.subckt se_buffer in out vdd vss

* input, a quarter of a row's access gates
XP1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ slow rise of mid is off the timed edge
XN1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ low threshold, trips early on the slow input ramp

* output, one amplifier's foot and pass gates
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ sharp rise into 6 um of gate
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ fall is the untimed reset

.ends se_buffer
