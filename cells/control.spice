* ==============================================================================
* control.spice -- input registers, cycle clock, detector and timing
* ==============================================================================

.subckt control clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0
+ dbl se_far rclk
+ cki cki_b pre_b pre_dbl_b det skew_in wl_en0 wl_en1 wl_en2 wl_en3 wl_en_edge
+ ce rd ra5 ra4 ra3 ra2
+ rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3 we_en
+ dq3 dq2 dq1 dq0 vdd vss

* ------------------------------------------------------------------------------
* Input registers
* ------------------------------------------------------------------------------

Xreg_cen  clk cen  vss vss vdd vdd cen_r  sky130_fd_sc_hd__dfxtp_1
Xreg_wen  clk wen  vss vss vdd vdd wen_r  sky130_fd_sc_hd__dfxtp_1
Xreg_a5   clk a5   vss vss vdd vdd ra5    sky130_fd_sc_hd__dfxtp_1
Xreg_a4   clk a4   vss vss vdd vdd ra4    sky130_fd_sc_hd__dfxtp_1
Xreg_a3   clk a3   vss vss vdd vdd ra3    sky130_fd_sc_hd__dfxtp_1
Xreg_a2   clk a2   vss vss vdd vdd ra2    sky130_fd_sc_hd__dfxtp_1
Xreg_a1   clk a1   vss vss vdd vdd ra1    sky130_fd_sc_hd__dfxtp_1
Xreg_a0   clk a0   vss vss vdd vdd ra0    sky130_fd_sc_hd__dfxtp_1
Xreg_d3   dclk d3_dly vss vss vdd vdd dq3 sky130_fd_sc_hd__dfxtp_1
Xreg_d2   dclk d2_dly vss vss vdd vdd dq2 sky130_fd_sc_hd__dfxtp_1
Xreg_d1   dclk d1_dly vss vss vdd vdd dq1 sky130_fd_sc_hd__dfxtp_1
Xreg_d0   dclk d0_dly vss vss vdd vdd dq0 sky130_fd_sc_hd__dfxtp_1

* data clock, on writes only
* The enable comes from the cen and wen pins, latched while clk is low, since
* the registered wen is only known after the edge that must load the data.
* clk reaches the data registers through a transmission gate, which still
* lags clk by up to about 0.1 ns at ss_cold, so the data inputs are delayed
* by two long-channel inverters to keep their hold time.
XPwrna  wr_s      cen       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the stack
XPwrnb  wr_next   wen       wr_s      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the device above
XNwrna  wr_next   cen       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNwrnb  wr_next   wen       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xreg_wr   wr_next clk vss vss vdd vdd wr_q wr_q_b sky130_fd_sc_hd__dlxbn_1
XNdck   dclk      wr_q      clk       vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four register clock pins, low lag
XPdck   dclk      wr_q_b    clk       vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x the nfet
XNdcl   dclk      wr_q_b    vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the clock low when off

* data input delay
XPd3a   d3_b      d3        vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel for delay
XNd3a   d3_b      d3        vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
XPd3b   d3_dly    d3_b      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel for delay
XNd3b   d3_dly    d3_b      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
XPd2a   d2_b      d2        vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel for delay
XNd2a   d2_b      d2        vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
XPd2b   d2_dly    d2_b      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel for delay
XNd2b   d2_dly    d2_b      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
XPd1a   d1_b      d1        vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel for delay
XNd1a   d1_b      d1        vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
XPd1b   d1_dly    d1_b      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel for delay
XNd1b   d1_dly    d1_b      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
XPd0a   d0_b      d0        vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel for delay
XNd0a   d0_b      d0        vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
XPd0b   d0_dly    d0_b      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel for delay
XNd0b   d0_dly    d0_b      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay

* ------------------------------------------------------------------------------
* Cycle clock
* ------------------------------------------------------------------------------

* Set by clk, cleared by the reset level, so a cycle ends on its own and
* the macro returns to idle from any power-up state.
Xcycle clk vdd rst_b vss vss vdd vdd cyc sky130_fd_sc_hd__dfrtp_1

* cki buffer
XPckb   cki_b     cyc       vdd       vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the cki stage and the dummy precharge driver
XNckb   cki_b     cyc       vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet
XPcki   cki       cki_b     vdd       vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ dummy AND, window, precharge and skew inputs
XNcki   cki       cki_b     vss       vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet

* skew stage input
XPckd    ckd       cki       vdd       vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one detector-copy load
XNckd    ckd       cki       vss       vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet

* bitline precharge, low while idle
* Reads restart it from sense-enable at the far end. Two inverters after the
* NAND cover the buffer in front of each amplifier, so the pass gates are off
* before the precharge turns on. Writes keep it off until the reset, so that
* it never fights the write driver during the write extension.
XPrse   rdse_b    rd        vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one NAND input
XPrsf   rdse_b    se_far    vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the device above
XNrsf   rdse_b    se_far    rdse_s    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ se_far on top, 2x for the stack
XNrse   rdse_s    rd        vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the device above
XPrsd1  rdse      rdse_b    vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum delay stage
XNrsd1  rdse      rdse_b    vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPrsd2  rdse_dly_b rdse     vdd       vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one NAND input, 4 um of gate
XNrsd2  rdse_dly_b rdse     vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet

* NAND and driver
XPpr1   pre_n     cki       vdd       vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 7.5 um output stage
XPpr1b  pre_n     rdse_dly_b vdd       vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the device above
XNpr1   pre_n     cki       pre_s     vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for the stack
XNpr1b  pre_s     rdse_dly_b vss       vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the device above
XPpr2   pre_b     pre_n     vdd       vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 75 fF of precharge gates and wire
XNpr2   pre_b     pre_n     vss       vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half the pfet

* dummy bitline precharge, low while idle
XPpd    pre_dbl_b cki_b     vdd       vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one precharge cell and the edge wire
XNpd    pre_dbl_b cki_b     vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet

* ------------------------------------------------------------------------------
* Detector and its copy in the skew stage
* ------------------------------------------------------------------------------

* The copy sees ckd fall as the detector sees the dummy bitline fall, and
* carries the same three gate loads. ckd lags cki by one inverter, which
* stands in for the slow ramp of the dummy bitline at the detector input.
XPdet   det       dbl       vdd       vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast rise into three gate loads
XNdet   det       dbl       vss       vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ weak, trips early near 1.0 V
XPskw   skew_in   ckd       vdd       vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ equal to the detector
XNskw   skew_in   ckd       vss       vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ equal to the detector

* copy loads
XNskla  skl_y     skew_in   skl_s     vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ four group kills and the edge kill
XNsklb  skl_s     vss       vss       vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ equal to the device above
XPskla  skl_y     skew_in   vdd       vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four group kills and the edge kill
XPsklb  skl_y     vss       vdd       vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal to the device above
XPskd   skd_y     skew_in   vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay chain input
XNskd   skd_y     skew_in   vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* ------------------------------------------------------------------------------
* Wordline kill
* ------------------------------------------------------------------------------

* Reads end the wordlines at the detector. Writes hold them for the delay
* chain, so a weak cell still flips at trim code 0.
* write extension
* The first stage is a NAND with we, so the chain stays still on reads.
XPdl1   dl1       det       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum delay stage
XPdl1b  dl1       we        vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the device above
XNdl1   dl1       det       dl1_s     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the stack
XNdl1b  dl1_s     we        vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the device above
XPdl2   dl2       dl1       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XNdl2   dl2       dl1       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPdl3   dl3       dl2       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XNdl3   dl3       dl2       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPdl4   dl4       dl3       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XNdl4   dl4       dl3       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPdl5   det_dly_b dl4       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XNdl5   det_dly_b dl4       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNholda hold      we        hold_s    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static in reads, 2x for the stack
XNholdb hold_s    det_dly_b vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the device above
XPholda hold      we        vdd       vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ restores hold into 20 fF of kill gates before the read after a write
XPholdb hold      det_dly_b vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the device above

* group selects, static through the cycle
XPa3    ra3_b     ra3       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XNa3    ra3_b     ra3       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XPa2    ra2_b     ra2       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XNa2    ra2_b     ra2       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xsel0 ce ra3_b ra2_b sel0 vdd vss group_select
Xsel1 ce ra3_b ra2   sel1 vdd vss group_select
Xsel2 ce ra3   ra2_b sel2 vdd vss group_select
Xsel3 ce ra3   ra2   sel3 vdd vss group_select

* kill, at the wl_driver inputs
* Only the selected group of four drivers is killed, so the kill nets stay
* small. The edge net kills the dummy wordline and the skew stage every
* cycle, idle ones included.
Xkill0 det hold sel0 wl_en0 vdd vss group_kill
Xkill1 det hold sel1 wl_en1 vdd vss group_kill
Xkill2 det hold sel2 wl_en2 vdd vss group_kill
Xkill3 det hold sel3 wl_en3 vdd vss group_kill
XNkea   wl_en_edge det       kille_s   vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two driver inputs and the reset, det on top
XNkeb   kille_s   hold      vss       vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the device above
XPkea   wl_en_edge det       vdd       vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rise restores the drivers next cycle
XPkeb   wl_en_edge hold      vdd       vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the device above

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

* The reset waits for the wordlines to be killed and for sense-enable at the
* far end, and holds while the dummy bitline stays low.
XPkld   killed    wl_en_edge vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one gate load
XNkld   killed    wl_en_edge vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNrsta  rst_b     killed    rst_s     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one flip-flop reset pin
XNrstb  rst_s     se_far    vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the device above
XPrsta  rst_b     killed    vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast release
XPrstb  rst_b     se_far    vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the device above

* ------------------------------------------------------------------------------
* Cycle type
* ------------------------------------------------------------------------------

XPce    ce        cen_r     vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four NAND4 gates
XNce    ce        cen_r     vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPwnb   wen_r_b   wen_r     vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one gate
XNwnb   wen_r_b   wen_r     vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPrda   rd        cen_r     rd_s      vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x for the stack
XPrdb   rd_s      wen_r_b   vdd       vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ equal to the device above
XNrda   rd        cen_r     vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four latch gates
XNrdb   rd        wen_r_b   vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the device above
XPwea   we        cen_r     we_s      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the stack
XPweb   we_s      wen_r     vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the device above
XNwea   we        cen_r     vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate
XNweb   we        wen_r     vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the device above

* ------------------------------------------------------------------------------
* Write window
* ------------------------------------------------------------------------------

* Opens at rclk, after the registers have settled, and closes at cki, after
* the wordlines have fallen.
Xwindow rclk window cki vss vss vdd vdd window sky130_fd_sc_hd__o21a_1
XNwena  we_en_b   window    wen_s     vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the write selects
XNwenb  wen_s     we        vss       vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the device above
XPwena  we_en_b   window    vdd       vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matched rise
XPwenb  we_en_b   we        vdd       vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ equal to the device above
XPwdrv  we_en     we_en_b   vdd       vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four write drivers, about 40 fF
XNwdrv  we_en     we_en_b   vss       vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet

* ------------------------------------------------------------------------------
* Column group decode
* ------------------------------------------------------------------------------

XPa1    ra1_b     ra1       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static before cki
XNa1    ra1_b     ra1       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPa0    ra0_b     ra0       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static before cki
XNa0    ra0_b     ra0       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* group 0
XNgs0a  rsel_b0   ra1_b     gs0_s     vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight read-mux gates and wire
XNgs0b  gs0_s     ra0_b     vss       vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the device above
XPgs0a  rsel_b0   ra1_b     vdd       vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as nfet
XPgs0b  rsel_b0   ra0_b     vdd       vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the device above
XPgw0a  wsel0     we_en_b   gw0_s     vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x for the stack
XPgw0b  gw0_s     rsel_b0   vdd       vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the device above
XNgw0a  wsel0     we_en_b   vss       vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight write-mux gates
XNgw0b  wsel0     rsel_b0   vss       vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the device above

* group 1
XNgs1a  rsel_b1   ra1_b     gs1_s     vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in group 0
XNgs1b  gs1_s     ra0       vss       vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the device above
XPgs1a  rsel_b1   ra1_b     vdd       vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in group 0
XPgs1b  rsel_b1   ra0       vdd       vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the device above
XPgw1a  wsel1     we_en_b   gw1_s     vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in group 0
XPgw1b  gw1_s     rsel_b1   vdd       vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the device above
XNgw1a  wsel1     we_en_b   vss       vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in group 0
XNgw1b  wsel1     rsel_b1   vss       vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the device above

* group 2
XNgs2a  rsel_b2   ra1       gs2_s     vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in group 0
XNgs2b  gs2_s     ra0_b     vss       vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the device above
XPgs2a  rsel_b2   ra1       vdd       vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in group 0
XPgs2b  rsel_b2   ra0_b     vdd       vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the device above
XPgw2a  wsel2     we_en_b   gw2_s     vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in group 0
XPgw2b  gw2_s     rsel_b2   vdd       vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the device above
XNgw2a  wsel2     we_en_b   vss       vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in group 0
XNgw2b  wsel2     rsel_b2   vss       vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the device above

* group 3
XNgs3a  rsel_b3   ra1       gs3_s     vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in group 0
XNgs3b  gs3_s     ra0       vss       vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the device above
XPgs3a  rsel_b3   ra1       vdd       vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in group 0
XPgs3b  rsel_b3   ra0       vdd       vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the device above
XPgw3a  wsel3     we_en_b   gw3_s     vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in group 0
XPgw3b  gw3_s     rsel_b3   vdd       vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the device above
XNgw3a  wsel3     we_en_b   vss       vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in group 0
XNgw3b  wsel3     rsel_b3   vss       vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the device above

.ends control

* ==============================================================================
* Gates of the control
* ==============================================================================

.subckt group_select ce a b sel vdd vss
XP1 sel_b ce  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XP2 sel_b a   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XP3 sel_b b   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XN1 sel_b ce  n1    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XN2 n1    a   n2    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XN3 n2    b   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XP4 sel   sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XN4 sel   sel_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
.ends group_select

.subckt group_kill det hold sel wl_en vdd vss
XN1 wl_en det  n1  vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ narrow, holds the wordline until the amplifiers fire
XN2 n1    hold n2  vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ four driver inputs and wire
XN3 n2    sel  vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ equal to the device above
XP1 wl_en det  vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rise restores the drivers next cycle
XP2 wl_en hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the device above
XP3 wl_en sel  vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the device above
.ends group_kill
