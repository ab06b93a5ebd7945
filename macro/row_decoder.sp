* ==============================================================================
* row_decoder.sp -- clocked row decoder and matched dummy AND, from leaves
* ==============================================================================
* The row clock enters each predecoded clock at the top of the NAND4 stack,
* since it arrives last. The dummy AND takes cki through the same gates with
* the same loads, so the dummy wordline leaves the decoder as a row would.

.subckt row_decoder rclk cki ce a5 a4 a3 a2
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ drow vdd vss

* ------------------------------------------------------------------------------
* Address complements
* ------------------------------------------------------------------------------

Xinv_a5  a5       a5_b     vdd vss address_inverter
Xinv_a4  a4       a4_b     vdd vss address_inverter
Xinv_a3  a3       a3_b     vdd vss address_inverter
Xinv_a2  a2       a2_b     vdd vss address_inverter

* ------------------------------------------------------------------------------
* Predecoded clocks, rclk and ce and a3:a2
* ------------------------------------------------------------------------------

Xpc0     rclk     ce       a3_b     a2_b     pclk0    vdd vss predecode_clock
Xpc1     rclk     ce       a3_b     a2       pclk1    vdd vss predecode_clock
Xpc2     rclk     ce       a3       a2_b     pclk2    vdd vss predecode_clock
Xpc3     rclk     ce       a3       a2       pclk3    vdd vss predecode_clock

* ------------------------------------------------------------------------------
* Predecode lines, a5:a4
* ------------------------------------------------------------------------------

Xpl0     a5_b     a4_b     pl0      vdd vss predecode_line
Xpl1     a5_b     a4       pl1      vdd vss predecode_line
Xpl2     a5       a4_b     pl2      vdd vss predecode_line
Xpl3     a5       a4       pl3      vdd vss predecode_line

* ------------------------------------------------------------------------------
* Row ANDs, pclk at the top of the stack
* ------------------------------------------------------------------------------

Xrow0    pclk0    pl0      row0     vdd vss row_and
Xrow1    pclk1    pl0      row1     vdd vss row_and
Xrow2    pclk2    pl0      row2     vdd vss row_and
Xrow3    pclk3    pl0      row3     vdd vss row_and
Xrow4    pclk0    pl1      row4     vdd vss row_and
Xrow5    pclk1    pl1      row5     vdd vss row_and
Xrow6    pclk2    pl1      row6     vdd vss row_and
Xrow7    pclk3    pl1      row7     vdd vss row_and
Xrow8    pclk0    pl2      row8     vdd vss row_and
Xrow9    pclk1    pl2      row9     vdd vss row_and
Xrow10   pclk2    pl2      row10    vdd vss row_and
Xrow11   pclk3    pl2      row11    vdd vss row_and
Xrow12   pclk0    pl3      row12    vdd vss row_and
Xrow13   pclk1    pl3      row13    vdd vss row_and
Xrow14   pclk2    pl3      row14    vdd vss row_and
Xrow15   pclk3    pl3      row15    vdd vss row_and

* ------------------------------------------------------------------------------
* Dummy AND, matched to a row
* ------------------------------------------------------------------------------

Xdpc     cki      vdd      vdd      vdd      dpclk    vdd vss predecode_clock
Xdrow    dpclk    vdd      drow     vdd vss row_and

* three more row gates on dpclk, the load of a pclk
Xdl0     dpclk    vdd      dl0_b    vdd vss row_nand
Xdl1     dpclk    vdd      dl1_b    vdd vss row_nand
Xdl2     dpclk    vdd      dl2_b    vdd vss row_nand

.ends row_decoder
