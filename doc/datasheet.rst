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
the bitcell, the replica column, the wordline driver and the sense amplifier
taken from their extracted layouts and every other cell from its schematic,
with estimated wire loads.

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
half-supply crossing (probe copy of the quick bench, extracted core, far
slice, design notes section 2.4, on the design before the amplifier's input
precharge).

====================================================  =========
Event                                                 Time (ps)
====================================================  =========
cki rises                                             324
Precharge ends                                        463
Row clock rises                                       578
Dummy wordline rises at the replica cells             604
Detector fires                                        803
Row wordline rises                                    850
Sense-enable crosses half supply at the amplifier     995
Row wordline falls through half supply                1041
Bitline precharge restarts                            1181
Dummy bitline precharge restarts                      1183
====================================================  =========

The timing figures below come from the words bench (one word in every row
written and read back from power-up, every q bit toggling on every read) in
the CI run of commit e85a89c pinned to two cores, at trim code 1. The benches
ran with a 5 ns clock and moved every input 0.2 ns after the rising edge.

=======================================  ========  ========  ========  ========  ========
Figure                                   tt        ss_cold   ff_hot    sf_hot    fs_cold
=======================================  ========  ========  ========  ========  ========
Read access, clock to q (ns)             1.32      2.03      1.04      1.59      1.63
Bitline differential, smallest (mV)      279       314       226       229       287
Wordline at sense-enable (% vdd)         98.2      99.6      91.5      94.0      100.8
Wordline fall after sense-enable (ps)    48        64        39        57        60.4
=======================================  ========  ========  ========  ========  ========

The clock period and input hold time above are those of the benches. A
shorter period or a smaller hold time has not been characterised.

4. Electrical characteristics
=============================

Each row of the specification is listed below with its limit and its result
at each corner where it is judged. Unless a row says otherwise, the figures
come from transistors at trim code 1, and the model, trim-search and flow
rows from their benches, all in the CI run of commit e85a89c pinned to two
cores.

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
   * - Read access, clock to q (ns)
     - 4.5 max
     - 1.32
     - 2.03
     - 1.04
     - 1.59
     - 1.63
   * - Bitline differential at sense-enable, smallest read (mV)
     - 100 min
     - 279
     - 314
     - 226
     - 229
     - 287
   * - Largest over smallest differential across corners
     - 2.0 max
     - 1.39 (ss_cold over ff_hot)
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
     - 1.74
     -
     -
     -
     -
   * - Read energy per access (pJ)
     - 2.0 max
     - 4.26 (out of reach, recorded, pending)
     -
     -
     -
     -
   * - Sense-amplifier offset sigma, 40 samples, extracted (mV)
     - 15 max
     - 10.5
     - 10.2
     - 10.9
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
     - 8.55
     - 1.96
     - 11.69
     - 11.03
     - 6.71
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
     - 1.74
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
     - 1.32
     -
     -
     -
     -
   * - Modelled read-failure probability, searched code, stretch
     - 1e-6 max
     -
     - 3.9e-94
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
     - 98.2
     - 99.6
     - 91.5
     - 94.0
     - 100.8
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
     - 119
     - 147
     - 86
     - 79
     - 135
   * - Dummy wordline rise over the row wordline's
     - 0.9 to 1.1
     - 1.04
     - 0.97
     - 0.97
     - 1.05
     - 0.94
   * - Sense-enable rise over the row wordline's
     - 0.9 to 1.1
     - 1.03
     - 0.92
     - 1.02
     - 0.96
     - 0.91
   * - Latch differential at sense-enable, smallest read (mV)
     - 60 min
     - 119
     - 144
     - 91
     - 86
     - 134
   * - Lowest line of the read pair when precharge ends (% vdd)
     - 98 min
     - 100.2
     - 100.0
     - 100.5
     - 100.3
     - 100.2
   * - Wordline fall after sense-enable, latest read (ps)
     - 60 max
     - 48
     - 64 (pending)
     - 39
     - 57
     - 60.4 (pending)
   * - Write margin at code 0, 3-sigma point of 40 samples (ps)
     - 0 min
     -
     - not run
     - 106
     -
     - 273

The write margin ends at the earlier of the wordline leaving 90 % and the
bitline precharge turning on, and its 3-sigma point is the mean less three
sigma of the 40 samples. The ss_cold run stays outside CI for its time, as
`make write-margin-ss`, and has not been run on the present design. The snm
bench judges only its worst corner's lowest sample, and the other corners'
figures above are their own lowest samples.

5. Trim and trim search
=======================

5.1 Codes
---------

The code sets how many of the replica column's nine cells discharge the
dummy bitline (43 fF at tt). Every row of the specification uses code 1. The sense-enable
delay below is measured from the internal clock to sense-enable at half
supply at the far amplifier, by the trim bench in the CI run of commit
e85a89c pinned to two cores.

====  =============  =======  =======  =======  =======  =======
Code  Replica cells  tt       ss_cold  ff_hot   sf_hot   fs_cold
====  =============  =======  =======  =======  =======  =======
0     6              616 ps   926 ps   490 ps   747 ps   750 ps
1     4              672 ps   1013 ps  526 ps   806 ps   821 ps
2     2              809 ps   1311 ps  628 ps   966 ps   1011 ps
3     1              1070 ps  1828 ps  831 ps   1318 ps  1325 ps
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
5 % derate. q is taken as valid from 0.5 ns to 2.5 ns after the clock (the
words bench's fastest and slowest access with 0.5 ns of margin), and the
outputs as needed 1.0 ns before the next edge. The flow's final report in
the same run gives 222 standard cells besides fill on a die of 5,573 um2,
with the slacks and violation count of section 4.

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
than the 10.9 mV measured, so the probabilities hold for any amplifier that
passes sign-off. A read of the whole array fails when any of the four
amplifiers' offsets exceeds the differential in either direction. The
cell-current spread is not included. The searched code is the code the trim
search keeps on the nominal die, which passes at code 0 and so keeps code 1.

The table below gives the model's smallest differential at each code and the
probability that one read of all 256 bits fails, from the model bench at each
corner.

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
     - 181
     - 263
     - 497
     - 815
     - 7.3e-33
     - 1.9e-68
     - 1.1e-239
   * - ss_cold
     - 245
     - 310
     - 414
     - 505
     - 1.7e-59
     - 3.9e-94
     - 7.0e-167
   * - ff_hot
     - 130
     - 205
     - 439
     - 870
     - 2.1e-17
     - 4.7e-42
     - 8.5e-188
   * - sf_hot
     - 130
     - 199
     - 399
     - 679
     - 1.8e-17
     - 1.3e-39
     - 4.0e-155
   * - fs_cold
     - 196
     - 269
     - 461
     - 604
     - 2.4e-38
     - 1.6e-71
     - 4.4e-207

Code 3 gives 3.6e-248 at ss_cold and below 1e-300 elsewhere. With the
searched code 1, the stretch row's failure probability at ss_cold is 3.9e-94,
far below its 1e-6 bound. These figures assume every amplifier and cell at
its nominal corner behaviour apart from the offset, so they bound only that
mechanism. A 15 mV sigma offset would need a differential below about 80 mV
to reach 1e-6, against 130 mV at code 0 at ff_hot and sf_hot, the smallest.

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
   * - ``signoff run signoff/sram.toml`` at commit e85a89c, in a fresh clone
       with an empty HOME, ``.ci/run`` pinned to two cores
     - Sections 3 to 6 and 8
   * - The same ``.ci/run`` of commit e85a89c pinned to the other six cores,
       run beside it, whose figures are the same to the last printed digit
     - Every plot but the layouts
   * - ``signoff run signoff/timing_core.toml`` in the same CI run
     - Section 9
   * - A probe copy of the quick bench at tt (not kept), design notes 2.4
     - The read events of section 3

The plots in doc/plots are drawn by ``make plots`` (tools/plot_datasheet.py,
tools/plot_read.py and tools/plot_layout.py) from the sign-off run, and each
of the datasheet's plots names its run in a footer.

8. Read energy
==============

The energy bench reads at tt, at code 1, with every input switching, and
integrates the supply current over one read cycle. It gives 4.26 pJ per access
in the CI run of commit e85a89c, above the 2.0 pJ limit, which is out of
reach in this architecture because the floors of its parts add to about
2.4 pJ. The best figure, 4.21 pJ, was drawn before the amplifier's input
precharge was added. The split by block (``make energy-split``) and the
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
reports in the CI run of commit 885e09a (eight cores), which include wells
that run past a leaf's outline. The extracted amplifier's offset sigma in the
same run is 8.57 mV over 40 samples at tt.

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

Every figure in this table comes from the CI run of commit 885e09a on eight
cores. The planted equalizer fault is a listed miss in that run: left on
through the read, it no longer takes model_error past its limit at any
corner, and the cause is not traced. The dummy-wordline riser drawn on poly,
which was a listed miss before, is caught in that run.
