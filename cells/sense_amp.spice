* ==============================================================================
* sense_amp.spice -- bitline-decoupled latch sense amplifier
* ==============================================================================

.subckt sense_amp bl blb se r0 r1 vdd vss

* Pass gates
xpass_a sa   se   bl   vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pfet passes a level near vdd, tracks 10 fF of latch node
xpass_b sb   se   blb  vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pfet passes a level near vdd, tracks 10 fF of latch node

* Input pair, two fingers a side
xna1    sa   sb   tail vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.18 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ L sets offset sigma near 10 mV
xna2    sa   sb   tail vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.18 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ L sets offset sigma near 10 mV
xnb1    sb   sa   tail vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.18 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ L sets offset sigma near 10 mV
xnb2    sb   sa   tail vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.18 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ L sets offset sigma near 10 mV

* Latch pull-ups
xpa     sa   sb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off until the pair has decided
xpb     sb   sa   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off until the pair has decided

* Foot
xfoot   tail se   vss  vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58 $ speed against se load near 7 fF

* Output inverters
xr0n    r0   sa   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the 2 fF latch input
xr0p    r0   sa   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the 2 fF latch input
xr1n    r1   sb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same load on sb as on sa
xr1p    r1   sb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load on sb as on sa

.ends sense_amp
