* ==============================================================================
* se_buffer.spice -- sense-enable buffer, one per column slice
* ==============================================================================

.subckt se_buffer in out vdd vss

* input, a quarter of a row's access gates
XP1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ slow rise of mid is off the timed edge
XN1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ low threshold, trips early on the slow input ramp, and pulls down mid's drawn wire

* output, one amplifier's foot and pass gates
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ sharp rise into 6 um of gate and the amplifier's drawn se net
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ fall is the untimed reset

.ends se_buffer
