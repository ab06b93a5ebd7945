* ==============================================================================
* address_inverter.spice -- complement of one row address bit
* ==============================================================================

.subckt address_inverter a a_b vdd vss

XP   a_b      a        vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two or four gates, static before rclk
XN   a_b      a        vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

.ends address_inverter
