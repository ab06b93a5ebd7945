* ==============================================================================
* col_mux.spice -- 4:1 column mux of one bit
* ==============================================================================

.subckt col_mux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3
+ rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ sbl sblb wd wdb vdd vss

* read, PMOS passes the level near vdd
XMR0  sbl  rsel_b0 bl0  vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ halves the lag of the amplifier input behind its bitline at sense-enable
XMR0B sblb rsel_b0 blb0 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to XMR0
XMR1  sbl  rsel_b1 bl1  vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to XMR0
XMR1B sblb rsel_b1 blb1 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to XMR0
XMR2  sbl  rsel_b2 bl2  vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to XMR0
XMR2B sblb rsel_b2 blb2 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to XMR0
XMR3  sbl  rsel_b3 bl3  vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to XMR0
XMR3B sblb rsel_b3 blb3 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to XMR0

* write, NMOS passes the low level
XMW0  wd  wsel0 bl0  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls the bitline below the cell trip within the write pulse
XMW0B wdb wsel0 blb0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ equal to XMW0
XMW1  wd  wsel1 bl1  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ equal to XMW0
XMW1B wdb wsel1 blb1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ equal to XMW0
XMW2  wd  wsel2 bl2  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ equal to XMW0
XMW2B wdb wsel2 blb2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ equal to XMW0
XMW3  wd  wsel3 bl3  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ equal to XMW0
XMW3B wdb wsel3 blb3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ equal to XMW0

.ends col_mux
