.. ==============================================================================
.. datasheet.rst -- poise_sram macro datasheet
.. ==============================================================================

=====================================
poise_sram 64 x 4 synchronous SRAM
=====================================

1. Description
==============

poise_sram is a 256-bit synchronous SRAM macro for the SKY130 process, built
from nfet_01v8 and pfet_01v8 devices. It stores 64 words of 4 bits in 16 rows
by 16 columns of 6T cells with a 4:1 column mux, and suits the data buffers
beside a processor or DSP core. A rising clock starts a self-timed cycle.

Sense-enable comes from a replica bitline with matched timing. A dummy
wordline, driven by a copy of the wordline driver and loaded by a dummy row,
turns on replica cells in a dummy column. The dummy bitline's fall fires
sense-enable through another copy of the wordline driver, and a third copy
delays the row clock by the same amount, so the bitline differential at
sense-enable is set by the ratio of the replica and the array alone. A 2-bit
trim sets how many replica cells conduct. A trim-search block
(trim_search) finds the code for each die in production test.

The supply is 1.62 to 1.98 V over -40 to 125 C. Every figure in this
datasheet names the run that made it and whether it comes from transistors
or from the model. "Transistors" means the macro simulated in ngspice with
every drawn leaf (the timing core, the row decoder and the column periphery
of section 9) taken from its extracted layout, the replica column with its
wire resistance, the control from its schematic, and the wire between the
leaves as the loads estimated in macro/.

The corners of every table are listed below.

=========  =======  =========  ======  =========================================
Corner     Devices  Supply     Temp.   Role
=========  =======  =========  ======  =========================================
tt         tt       1.80 V     27 C    typical
ss_cold    ss       1.62 V     -40 C   slowest access
ff_hot     ff       1.98 V     125 C   fastest, highest leakage
sf_hot     sf       1.62 V     125 C   read stability (fast nfet, slow pfet)
fs_cold    fs       1.62 V     -40 C   write and cell current (slow nfet)
=========  =======  =========  ======  =========================================

2. Ports
========

The macro's ports are listed below. All inputs except the trim pins are
captured by positive-edge registers at the rising clock.

============  =========  ===========================================================
Port          Direction  Function
============  =========  ===========================================================
clk           in         Rising edge starts a cycle
cen           in         Chip enable, active low; high makes the cycle idle
wen           in         Write enable, active low
a5 .. a0      in         Word address: a5..a2 row, a1..a0 column group
d3 .. d0      in         Write data
q3 .. q0      out        Read data, held until the next read
trim1, trim0  in         Replica code, 0 fires sense-enable earliest and 3 latest
vdd, vss      supply     1.62 to 1.98 V
============  =========  ===========================================================

The trim pins drive the replica column's decode directly, without a register.
They must be static while cen is low and for one idle cycle before the first
access at a new code. Row r = {a5, a4, a3, a2} selects wordline r, and bit i of
a word sits in columns 4i to 4i+3, where a1..a0 picks the column. Under a
physical checkerboard every word therefore reads 0000 or 1111.

3. Operation and timing
=======================

Every cycle, idle and write cycles included, runs the same self-timed loop.
The rising clock captures the inputs, ends precharge and raises the internal
clock cki. The dummy wordline rises, the replica cells discharge the dummy
bitline, and its fall through the detector's threshold raises sense-enable
and ends the wordline pulse. Sense-enable reaches each amplifier through a
buffer of its own, and the row clock passes through the same driver, wire
and buffer, so the bitline differential is set by the replica alone. On a
read the bitline precharge restarts from sense-enable at the far slice,
two gate delays after the amplifiers' pass gates have opened. On a write the
bitline precharge waits for the reset, so that it never fights the write
driver. The dummy bitline's precharge always waits for the reset, which
holds sense-enable until the output latch has captured. The output latch
holds q until the next read. The reset is a level taken from the dummy
bitline, so the macro reaches idle within one loop from any power-up state.

Reads and writes may follow each other in any order, to any address, on
consecutive cycles and with no idle cycle between them. The amplifier's input
pair has a precharge of its own on the bitline precharge line, so its inner
nodes are restored after every cycle, a write included, and no read depends
on the data of the cycle before it. The interleave bench checks this at every
corner with reads right after a write of another word and of the same word,
writes right after reads and reads two cycles after a write, each followed by
a change of column group.

The events of a read at tt are listed below, in ps from the clock pin's
half-supply crossing, each at half supply. They are read off the saved
waveforms of the words bench at tt in the CI run of commit f3ba583 (section
7), read in cycle 25, the read that doc/plots/read_tt.png shows, by a short
script on the crossing functions of benches/readout.py that is not kept. That bench
saves no probe of cki, the row clock, the detector or the dummy bitline's
precharge, so the table gives none of them.

====================================================  =========
Event                                                 Time (ps)
====================================================  =========
Precharge ends                                        496
Dummy wordline rises at the replica cells             669
Row wordline rises at the far slice                   919
Sense-enable wire rises at the far slice              1016
Sense-enable rises at the far amplifier               1082
Row wordline falls at the far slice                   1134
Bitline precharge restarts                            1288
Last q bit crosses half supply                        1515
====================================================  =========

The timing figures below come from the words bench (one word in every row
written and read back from power-up, every q bit toggling on every read) in
the CI run of commit f3ba583, at trim code 1. The bench runs a 5 ns clock
through a sky130_fd_sc_hd__buf_2 into clk, moves every input 0.2 ns after
the rising edge, and loads each q with a sky130_fd_sc_hd__dfxtp_1's D input
and 10 fF. Access is timed from clk to the last q bit at half supply. The
differential is taken at the amplifier's input when its sense-enable
crosses half supply.

=======================================  ========  ========  ========  ========  ========
Figure                                   tt        ss_cold   ff_hot    sf_hot    fs_cold
=======================================  ========  ========  ========  ========  ========
Read access, clock to q (ns)             1.53      2.39      1.19      1.83      1.89
Bitline differential, smallest (mV)      229       275       163       195       237
Wordline at sense-enable (% vdd)         97.8      96.9      93.6      94.5      98.8
Wordline fall after sense-enable (ps)    52.3      67.2      43.2      59.4      63.4
=======================================  ========  ========  ========  ========  ========

The clock period and input hold time above are those of the benches. A
shorter period or a smaller hold time has not been characterised.

4. Electrical characteristics
=============================

Each row of the specification is listed below with its limit and its result
at each corner where it is judged. Unless a row says otherwise, the figures
come from transistors at trim code 1, and the model, trim-search and flow
rows from their benches, all in the CI run of commit f3ba583 (section 7).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - Bits read wrong, checkerboard and inverse, all 64 words
     - 0
     - 0
     -
     -
     -
     -
   * - Bits read wrong, one word in every row from power-up
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Read access, clock to q (ns), buf_2 clock, dfxtp_1 and 10 fF on each q
     - 4.5 max
     - 1.53
     - 2.39
     - 1.19
     - 1.83
     - 1.89
   * - Bitline differential at sense-enable, smallest read (mV)
     - 100 min
     - 229
     - 275
     - 163
     - 195
     - 237
   * - Largest over smallest differential across corners
     - 2.0 max
     - 1.68 (ss_cold over ff_hot)
     -
     -
     -
     -
   * - Sense-enable delay monotonic over the codes
     - monotonic
     - yes
     - yes
     - yes
     - yes
     - yes
   * - Sense-enable delay, code 3 over code 0
     - 1.6 min
     - 1.67
     -
     -
     -
     -
   * - Read energy per access (pJ)
     - 2.0 max
     - 5.01 (out of reach, recorded, pending)
     -
     -
     -
     -
   * - Sense-amplifier offset sigma, 40 samples, extracted (mV)
     - 15 max
     - 10.4
     - 10.0
     - no value (pending); 10.2 over the other 39
     -
     -
   * - Read static noise margin, lowest of 40 samples, schematic (mV)
     - 100 min
     - 393
     - 392
     - 354
     - 276
     - 414
   * - Model against transistors, differential at sense-enable (%)
     - 15 max
     - 4.33
     - 5.77
     - 8.71
     - 4.56
     - 1.76
   * - Trim-search bench, failed checks
     - 0
     - 0
     -
     -
     -
     -
   * - Trim search after reset, unknown outputs
     - 0
     - 0
     -
     -
     -
     -
   * - Trim search, worst setup slack, slow and fast libraries (ns)
     - 0 min
     - 0.50
     -
     -
     -
     -
   * - Trim search, worst hold slack, slow and fast libraries (ns)
     - 0 min
     - 0.19
     -
     -
     -
     -
   * - Trim search, routing and DRC violations
     - 0
     - 0
     -
     -
     -
     -
   * - Read access at typical, stretch (ns)
     - 3.0 max
     - 1.53
     -
     -
     -
     -
   * - Modelled read-failure probability, searched code, stretch
     - 1e-6 max
     -
     - 1.1e-86
     -
     -
     -

The project adds the rows below to those of the specification.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - Bits read wrong after each forced state of the control latches
     - 0
     - 0
     - 0
     - 0
     -
     -
   * - Selected wordline when sense-enable crosses half supply (% vdd)
     - 90 min
     - 97.8
     - 96.9
     - 93.6
     - 94.5
     - 98.8
   * - Wrong q or set-reset overlaps, 1 mV to 1 uV about the flip point
     - 0
     - 0
     - 0
     - 0
     -
     -
   * - Bits read wrong, writes and reads mixed across rows, groups and data
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Latch differential at sense-enable, smallest read of the interleave bench (mV)
     - 60 min
     - 110
     - 139
     - 73.6
     - 91.0
     - 121
   * - Dummy wordline rise over the row wordline's
     - 0.9 to 1.1
     - 1.042
     - 1.043
     - 1.049
     - 1.073
     - 0.913
   * - Sense-enable rise over the row wordline's
     - 0.9 to 1.1
     - 1.051
     - 0.948 (pending)
     - 1.101 (pending)
     - 1.136 (pending)
     - 1.139 (pending)
   * - Latch differential at sense-enable, smallest read (mV)
     - 60 min
     - 103
     - 133
     - 68.9
     - 82.3
     - 116
   * - Lowest line of the read pair when precharge ends (% vdd)
     - 98 min
     - 99.8
     - 99.2
     - 100.1
     - 99.8
     - 99.8
   * - Wordline fall after sense-enable, latest read (ps)
     - 60 max
     - 52.3
     - 67.2 (pending)
     - 43.2
     - 59.4
     - 63.4 (pending)
   * - Write margin at code 0, 3-sigma point of 40 samples (ps)
     - 0 min
     -
     - not run
     - 68
     -
     - 252

The write margin ends at the earlier of the wordline leaving 90 % and the
bitline precharge turning on, and its 3-sigma point is the mean less three
sigma of the 40 samples. The ss_cold run stays outside CI for its time, as
`make write-margin-ss`, and has not been run on the present design. The snm
bench judges only its worst corner's lowest sample, and the other corners'
figures above are their own lowest samples. The offset row gives no value,
since sample 22 at ff_hot found no flip point within +-120 mV (section 10).
Its sigmas above were computed from the samples' offset_mv lines with the
sample standard deviation, as the plot tool of section 7 does, and are not
sign-off figures.

5. Trim and trim search
=======================

5.1 Codes
---------

The code sets how many of the replica column's nine cells discharge the
dummy bitline (45.7 fF at tt, model bench). Every row of the specification
uses code 1. The sense-enable delay below is measured from the internal clock
to sense-enable at half supply at the far amplifier, by the trim bench in the
CI run of commit f3ba583. The span, code 3 over code 0, is 1.67 at tt, 1.90
at ss_cold, 1.63 at ff_hot, 1.71 at sf_hot and 1.70 at fs_cold.

====  =============  =======  =======  =======  =======  =======
Code  Replica cells  tt       ss_cold  ff_hot   sf_hot   fs_cold
====  =============  =======  =======  =======  =======  =======
0     6              702 ps   1060 ps  541 ps   837 ps   863 ps
1     4              755 ps   1158 ps  579 ps   903 ps   938 ps
2     2              917 ps   1467 ps  686 ps   1088 ps  1144 ps
3     1              1174 ps  2017 ps  883 ps   1433 ps  1469 ps
====  =============  =======  =======  =======  =======  =======

The plot doc/plots/trim_codes.png shows these delays beside the model's
differential at each code (section 6).

5.2 Trim search
---------------

trim_search (rtl/trim_search.sv) runs the production-test search. After
start, it steps trim from 0 to 3. At each code it keeps the macro idle for one
cycle, writes the checkerboard to all 64 words, reads them back and compares
each word one cycle after its read. It keeps the first passing code plus one
guard step, saturating at 3, and flags a die on which no code passes. One
code takes 134 cycles, so a search ends within 536 cycles of start.

The block's ports are listed below.

=========  =========  ===========================================================
Port       Direction  Function
=========  =========  ===========================================================
clk        in         Clock, the macro's clock
rst_n      in         Asynchronous reset, active low
start      in         Starts a search when idle
cen        out        To the macro's cen
wen        out        To the macro's wen
addr[5:0]  out        To the macro's a5..a0
d[3:0]     out        To the macro's d3..d0
trim[1:0]  out        To the macro's trim1, trim0
q[3:0]     in         From the macro's q3..q0
busy       out        High from start until the result is ready
done       out        High once a search has ended, until the next start
no_pass    out        No code passed; code then reads 3
code[1:0]  out        Kept code, to drive trim in operation
=========  =========  ===========================================================

Every output comes from a register. The registers are listed below, with
their values after reset.

==============  =====  ==============================================
Register        Reset  Function
==============  =====  ==============================================
state           IDLE   IDLE, SETTLE, WRITE, READ, CHECK or FINISH
word[5:0]       0      Word being written or read
trim[1:0]       0      Code under test
mismatch        0      A read at this code returned a wrong word
read_issued     0      A read was taken by the macro at the last edge
read_sampled    0      Its data was captured at the last edge
q_sampled[3:0]  0      Captured read data
code[1:0]       0      Result
busy, done      0      Handshake
no_pass         0      Result flag
==============  =====  ==============================================

The cocotb bench (benches/logic) runs the block in Icarus Verilog against a
memory whose reads fail as the model says. Each bit is read by
``sensed_bit(stored, dv, offset)`` with dv the model's differential at
ss_cold for the code under test, scaled by the cell's current factor, and
offset the die's amplifier offset for that bit. Its 20 cases (186 checks) cover a first
pass at each code, only code 3 passing, no code passing, one weak word, a
code that passes after a failing one, and seeded random dies. An Icarus reset
test starts from unknown inputs and checks every output after reset. Both
gave 0 failures.

The stock OpenROAD flow builds the block with sky130_fd_sc_hd at a 5 ns clock,
with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries and a
5 % derate. The block samples q one cycle after the edge at which the macro
takes the read. q is taken as valid from 0.5 ns to 3.8 ns after the clock,
and the outputs as needed 1.0 ns before the next edge.

The search reads at every code, so the upper end follows the slowest of
those reads, at code 3 at ss_cold. No bench reads at code 3, so that access
is the sum of two figures of the CI run of commit f3ba583: the words bench's
2.39 ns at code 1 and the trim bench's 0.86 ns from code 1 to code 3 at
ss_cold (1158 to 2017 ps), 3.25 ns in all. The sum assumes that the time
from sense-enable to q is no longer at code 3 than at code 1, since the
differential there is larger. 3.8 ns leaves 0.55 ns of margin above it. The
same sum gives the fastest read, at code 0 at ff_hot, as 1.15 ns (1.19 ns
less 38 ps), and the lower end lies 0.65 ns below it. Both accesses are with
the words bench's clock driver and q load (section 3); the access with
another q load or clock driver has not been measured.

With this window the flow reports a worst setup slack of 0.50 ns, at the
slow library, and a worst hold slack of 0.19 ns, at the fast library. Its
final report gives 222 standard cells besides fill on a die of 5,573 um2 and
no routing or DRC violation (flow bench, same run).

6. Read-failure probability
===========================

The model (model/) predicts the differential at the sense amplifier's input
when sense-enable crosses half supply, at each code. Its bench extracts at
each corner the bitcell's read current against bitline and wordline voltage,
the replica column's current at each code, the detector's trip voltage, the
bitline's column and sense-side capacitances with the mux and pass-gate
resistance between them, and the dummy bitline's capacitance. A short read of
the macro at the same corner gives the wordline edges and the residual
t_se - t_skew. The model integrates the dummy bitline's fall to the trip
voltage, adds the residual and integrates the bitline over that time.

The offset is Gaussian with the specification's limit of 15 mV sigma, rather
than the 10.0 to 10.4 mV measured (section 4), so the probabilities hold for
any amplifier that passes sign-off. A read of the whole array fails when any
of the four amplifiers' offsets exceeds the differential in either direction.
The cell-current spread is not included. The searched code is the code the
trim search keeps on the nominal die, which passes at code 0 and so keeps
code 1.

The table below gives the model's smallest differential at each code and the
probability that one read of all 256 bits fails, from the model bench at each
corner in the CI run of commit f3ba583.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - dV code 0 (mV)
     - dV code 1 (mV)
     - dV code 2 (mV)
     - dV code 3 (mV)
     - Fail, code 0
     - Fail, code 1
     - Fail, code 2
   * - tt
     - 171
     - 236
     - 421
     - 740
     - 1.6e-29
     - 3.8e-55
     - 6.0e-173
   * - ss_cold
     - 241
     - 297
     - 423
     - 517
     - 3.0e-57
     - 1.1e-86
     - 4.2e-174
   * - ff_hot
     - 122
     - 182
     - 362
     - 708
     - 1.9e-15
     - 2.7e-33
     - 2.2e-128
   * - sf_hot
     - 145
     - 201
     - 359
     - 634
     - 1.5e-21
     - 3.5e-40
     - 5.9e-126
   * - fs_cold
     - 181
     - 240
     - 406
     - 601
     - 5.1e-33
     - 7.4e-57
     - 1.9e-160

Code 3 gives 9.6e-260 at ss_cold, and the bench prints 0 for it at the other
corners. With the searched code 1, the stretch row's failure probability at
ss_cold is 1.1e-86, far below its 1e-6 bound. These figures assume every
amplifier and cell at its nominal corner behaviour apart from the offset, so
they bound only that mechanism. A 15 mV sigma offset would need a
differential below about 80 mV to reach 1e-6, against 122 mV at code 0 at
ff_hot, the smallest.

The model's error against the transistors' differential in the same runs is
in section 4, and doc/plots/model_vs_transistors.png plots each read.

7. Runs
=======

The figures of this datasheet come from the runs below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Figures
   * - ``signoff run signoff/sram.toml`` in the CI run of commit f3ba583:
       ``.ci/run`` in a fresh clone with an empty HOME, on eight cores, not
       pinned (53 minutes)
     - Sections 3 to 6, 8 and 10, and the read events of section 3, read off
       the words run's saved waveforms at tt by a script not kept
   * - The same run
     - doc/plots/read_tt.png, trim_codes.png, model_vs_transistors.png and
       snm_butterfly.png
   * - ``signoff run signoff/timing_core.toml`` and
       ``signoff run signoff/periphery.toml`` in the same CI run
     - Section 9
   * - The CI run of commit e85a89c, before the column periphery was drawn
     - doc/plots/offset_histogram.png only, which no longer shows the present
       amplifier

Every transistor run here extracts the cells that section 1 names. The plots
in doc/plots are drawn by ``make plots`` (tools/plot_datasheet.py,
tools/plot_read.py and tools/plot_layout.py). Those of plot_datasheet.py name
their run in a footer. It draws no offset histogram from the run of commit
f3ba583, since one offset sample there gave no value (section 10).

8. Read energy
==============

The energy bench reads at tt, at code 1, with every input switching, and
integrates the supply current over one read cycle. It gives 5.01 pJ per access
in the CI run of commit f3ba583, with every drawn leaf extracted, above the
2.0 pJ limit, which is out of reach in this architecture because the floors
of its parts add to about 2.4 pJ. The rise from the 4.21 pJ of attempt 7,
measured with only the timing core extracted and before the amplifier's
input precharge was added, is not yet split by block. The split by block (``make energy-split``) and the
attempts to reduce it are recorded in the design notes, section 2, and the
three attempts that the sign-off reads as the row's records, each with its
split against the floors and the 2.65 pJ budget, in doc/energy.

9. Layout
=========

Every leaf of the macro except the control is drawn by a Magic Tcl script
under the kit's ordinary logic rules. The timing core (bitcell, replica
column, wordline driver and sense amplifier) passes
`signoff run signoff/timing_core.toml`, and the column and row periphery
leaves pass `signoff run signoff/periphery.toml`: zero DRC errors, an LVS match
and an extraction of each. Every drawn leaf is simulated from its extracted
layout in every bench of the macro. The control is still simulated from its
schematic. The leaves are listed below with the areas that the sign-off
reports in the CI run of commit f3ba583, which include wells that run past a
leaf's outline. The extracted amplifier's offset sigma in the timing core's
own bench, the amplifier alone, is 8.57 mV over 40 samples at tt in the same
run, and the precharge restores a column pair from one line at 0.9 V to 98 %
of vdd in 0.367 ns at ss_cold, against the project's 1.5 ns.

================  ===========  ======================  =========================================
Leaf              Area (um2)   Outline (um)            Placement
================  ===========  ======================  =========================================
bitcell           13.7         2.42 x 4.62             array pitch
replica_column    631          7.7 x 81.8              far end of the wordlines
wl_driver         45.5         9.24 x 4.62             one a row, and its four copies
row_and           23.8         4.84 x 4.62             one a row, beside wl_driver
predecode_line    23.8         4.84 x 4.62             below row 0
predecode_clock   32.5         6.60 x 4.62             below row 0
row_nand          15.2         3.08 x 4.62             below row 0, the dummy clock's loads
address_inverter  10.8         2.20 x 4.62             below row 0
precharge         9.2          2.42 x 3.80             one a column, and one at the amplifier
col_mux           155          9.68 x 16.02            one a slice
write_driver      70.7         9.68 x 7.30             one a slice
sense_amp         108          9.68 x 11.00            one a slice, D A B B A D input row
se_buffer         67.9         9.68 x 6.85             one a slice, and four on the skew line
dout_latch        142          9.68 x 14.50            one a slice
================  ===========  ======================  =========================================

Two tile scripts place the leaves at the array's pitches by abutment, and each
is DRC-clean under the kit's rules (Magic and the kit's KLayout deck, through a
configuration that lists the tiles for DRC alone). The column tile
(doc/plots/layout_column_tile.png) stands one slice's periphery under four
columns of sixteen bitcells, 9.68 um wide and 136.3 um tall, of which the
periphery takes 62.4 um (both tiles' sizes from their bounding boxes in
Magic). The row tile (doc/plots/layout_row_tile.png) places
sixteen rows of row_and and wl_driver against two columns of bitcells, with
the predecoders below row 0, 25.0 um wide and 101.6 um tall. The control, the
matched-load tracks and the assembled top are not drawn yet.

10. Rows not met
================

The rows below are not met and stand in signoff/pending with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 44

   * - Row
     - Limit
     - Best figure
     - Reason
   * - Read energy per access, tt
     - 2.0 pJ max
     - 4.21 pJ (5.01 pJ with the drawn periphery)
     - Out of reach in this architecture, recorded by the sign-off with
       three attempts as its records; the parts' floors add to about
       2.4 pJ (design notes, section 2). The rise with the drawn
       periphery is not yet split by block.
   * - Wordline fall after sense-enable, latest read
     - 60 ps max
     - 67.2 ps at ss_cold, 63.4 ps at fs_cold
     - A later kill leaves the wordline below 90 % at sense-enable at
       ff_hot (design notes, 1.26). The skew stage matched to the sense
       path is the planned repair.
   * - Sense-enable rise over a row's, worst read
     - 0.9 to 1.1
     - 0.948 (ss_cold) to 1.139 (fs_cold)
     - The sense-enable wire is still an estimate while a row's wire is
       extracted (design notes, 1.35). The drawn sense-enable track of
       the matched loads replaces it.
   * - Sense-amplifier offset sigma, 40 samples
     - 15 mV max
     - no value at ff_hot
     - One sample at ff_hot found no flip point within +-120 mV with the
       drawn column leaves; not traced yet (design notes, 1.36).

Every figure in this table comes from the CI run of commit f3ba583, and
signoff/pending gives the same figures from the run of commit 885e09a. The
planted equalizer fault is a listed miss in both runs: left on through the
read, it no longer takes model_error past its limit at any corner, and the
cause is not traced.
