.. ==============================================================================
.. design_notes.rst -- design failures met, with cause and fix
.. ==============================================================================

=======================
poise_sram design notes
=======================

1. Circuit failures
===================

Each failure below names the run or the layout step where it was seen. Where
only a simulation at typical (tt, 1.8 V, 27 C) is named without a project
bench, the run was a nine-cycle copy of the words deck (two writes and four
reads, with inner nodes saved) that was used while designing and is not kept
in the project.

1.1 Duplicate device names in the control
-----------------------------------------

ngspice stopped with "device already exists" on the first run. Two gates in
``cells/control.spice`` carried the same instance prefix, so a NAND2 device and
an inverter device shared a name. The inverter driving ``we_en`` was renamed.

1.2 Dummy bitline never discharged at trim code 3
-------------------------------------------------

In the first trim run, cki stayed high for good at code 3 and no sense-enable
fired. The one replica cell meant to conduct at every code had its driver gate
on a net that nothing drove. Its gate is now tied to vdd. A macro whose dummy
bitline never falls never ends its cycle, so the trim bench runs code 3 on
every corner.

1.3 Read resolved the wrong way with a short window
---------------------------------------------------

After the skew stage was retimed, reads at typical returned wrong bits although
the differential at the sense amplifier's input had the right sign (about
130 mV at sense-enable in the nine-cycle run). The amplifier's inner nodes sit behind the read mux
and the pass gate and carry about 10 fF of latch, so they lag the bitline by
about 40 ps. At sense-enable they held only 20 mV and the latch resolved on its
own imbalance and on coupling. The pass gates were widened from 1.0 to 1.5 um,
the read mux from 0.84 to 2.0 um, and the window was lengthened by moving trim
code 1 from ten conducting replica cells to six. The smallest dV at the
amplifier's input is now 367 mV at typical and 227 mV at ff_hot (words bench),
which costs read energy (section 2).

1.4 Write extension far too long
--------------------------------

A delay chain of long-channel inverters (L = 0.5 um) stretched the write
wordline by 1.1 ns in the nine-cycle run, which would overrun the 5 ns cycle at
the slow corner. The chain is now five minimum inverters, which held the write
wordline about 450 ps past the detector in an earlier nine-cycle run.

1.5 Load rows drew read current every cycle
-------------------------------------------

The dummy row and the bitcells that pad the row clock had their bitlines tied
to vdd, so each turned-on cell drew its read current for the whole pulse. Their
bitlines are now left open.

1.6 Output latch upset near the amplifier's flip point
-------------------------------------------------------

The sense amplifier's losing output rose past half supply briefly for inputs
under about 1 mV in its own bench at tt and ff_hot. dout_latch was set by one
output and reset by the other, so such an input could assert both. The set
pull-down of dout_latch now ends on r0 and the reset pull-down on r1, so
neither asserts while the other output is high. The hazard bench
(``benches/hazard.sp``) bisects each amplifier's flip point to 1 uV and
judges q and the overlap at four distances on both sides.

1.7 Kit cells read in place of the drawn ones
---------------------------------------------

``load replica_column`` in the first layout script silently read the kit's own
SRAM cell of that name, which lies on Magic's default search path. Every
layout script now starts with ``path search .`` and creates its cells empty
before drawing.

1.8 Generated gate contacts on two-finger devices
-------------------------------------------------

The kit's device generator drew gate contacts on nf=2 devices even with top
and bottom contacts turned off, which broke the poly rules in wl_driver. The
driver's output stage is drawn as two nf=1 fingers of 2.5 and 1.25 um.

1.9 Systematic offset from unequal coupling
-------------------------------------------

The first drawn sense amplifier coupled sb about 0.3 fF more to se and sa
about 0.33 fF more to tail, which gave about 1.5 mV of mean offset on the same
draws. The tail node was moved below the pair and se above the pfets on a
metal 3 riser. The extracted couplings of sa and sb now differ by 0.02 fF to
se and 0.11 fF to tail.

1.10 Read window lengthened by the drawn cells
----------------------------------------------

With the bitcell and the replica column simulated from their extractions, the
smallest dV at code 1 rose from 299 mV (words bench, tt, schematic) to 514 mV
(quick bench, tt). The drawn dummy bitline carries 68 fF (1.32 fF a cell)
against about 37 fF estimated, while a drawn bitline carries 1.08 fF a cell.
Code 1 now turns on ten replica cells (16, 10, 3 and 1 for codes 0 to 3), and
the six cells that never conducted now conduct at code 0. The quick bench at
tt with all four drawn cells extracted then gave 347 mV.

1.11 Offset bench stalled on the extracted amplifier
----------------------------------------------------

The old offset bench, whose ideal precharge switches opened at 0.31 ns, stopped
with "Timestep too small" on the extracted amplifier with KLU. The bench now
precharges through the real precharge leaf and reads through the real column
mux, and runs with KLU.

1.12 Data register caught a cycle early at ss_cold
--------------------------------------------------

With the data registers clocked through a kit clock gate (read energy,
attempt 3), their clock lagged clk by the gate's delay. In an early
write-margin run at ss_cold a data input that moved 0.2 ns after clk was
caught by the register on the same edge. The data registers are clocked from
clk again, like the address registers.

1.13 Sense-enable jitter from the default tolerance
---------------------------------------------------

Two netlists that differed only in how the slice was grouped into
subcircuits gave 347 and 398 mV of smallest dV in the quick bench at tt.
Sense-enable moved by up to 35 ps from read to read in each run, about
350 mV of bitline at 10 mV/ps, although the dummy path is the same every
cycle. The quick bench at tt with each tolerance gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Setting
     - Access (ns)
     - Smallest dV (mV)
     - Run time (min)
   * - Default, 100 ps step limit
     - 1.39
     - 398
     - 1.5
   * - reltol=3e-4
     - 1.29
     - 408
     - 3.4
   * - trtol=1
     - 1.28
     - 425
     - 4.2
   * - reltol=1e-4
     - 1.27
     - 425
     - 5.0
   * - 20 ps step limit
     - 1.27
     - 425
     - 5.4

The words, quick, trim and energy decks now run at reltol=3e-4, which keeps
these figures within about 20 mV and 25 ps of the tightest runs at about
twice the default's time. The pattern and power-up benches count errors
only and keep the default.
1.14 Replica current sweeps stalled at sf_hot
---------------------------------------------

The model bench first took the replica column's currents from DC sweeps.
Under the sign-off's ngspice settings each sweep point of the extracted
column (about 3,900 resistors) went through gmin stepping, a sweep took over
ten minutes at tt, and at sf_hot the operating point was not found at all.
The deck now ramps the supply up from zero and sweeps the dummy bitline and
then the dummy wordline with slow ramps in one transient, which takes about
10 s a corner and gives the DC currents to within 0.5 % at tt.

1.15 Bitline capacitance measured in common mode
------------------------------------------------

The first capacitance deck drew equal currents from both lines of a pair,
and gave 35 fF. In a read only one line falls, and the amplifier's
cross-coupled gates then load it against a still complement line, which a
common-mode ramp does not see. With the current drawn from one line the
line carries about 40 fF. The deck also leaves the precharge cell out, since
it is off through a read and adds well under 1 % to the line, so the
equalizer's own state does not enter the model.

1.16 Model over the read at ss_cold
-----------------------------------

With one capacitance per line, the model came out 20 % high at tt. With the
line split into column and sense side and a constant resistance between
them, it was 10 % low at tt and 22 to 31 % high at ss_cold. The read showed
why: at ss_cold the column falls to 0.88 V by sense-enable while the sense
input stays at 1.17 V, because the PMOS mux and pass gates conduct less as
their source voltage falls. The path's conductance is now linear in the
higher end's voltage above a fitted threshold, which brought ss_cold to
7.5 % (section 5).

The same run showed that two cycles after a word is written, the column it
was written through is still 40 to 57 mV below vdd at ss_cold (model bench
read, sense inputs and columns at the wordline's rise). The read of that word
loses that much when the low line is the one that should stay high (338 mV
against 403 mV for the other polarity in the same read). The words bench's
smallest differential at ss_cold, 343 mV, includes this case. The model
takes both lines' levels at the wordline's rise from the short read.


1.17 Post-write precharge deficit
---------------------------------

The deficit of 1.16 came from the sense amplifier, not from the write.
Sense-enable fires on every cycle, writes and idle cycles included, so the
latch leaves one inner node at 0 V with its tail floating low. When
sense-enable falls after the reset, that node is refilled through its pass
gate, the read mux and one column's 0.64 um precharge devices, which took
about 1.2 ns at ss_cold, longer than the time left before the next edge. The
column select holds its address through idle cycles, so the written column
kept taking these refills. A probe copy of the quick deck at ss_cold gave
1.570 V (96.9 %) on the lowest line of the read pair at the wordline's rise.
The precharge devices are now 1.0 um, which gave 1.614 V (99.6 %) in the same
probe. Holding precharge four gate delays past cki was tried first and left
1.577 V, because the refill outlasts it.

1.18 Data registers caught the next cycle's data at ss_cold
-----------------------------------------------------------

The data registers are clocked on writes only through a transmission gate
whose enable is latched from the cen and wen pins while clk is low. With a
1/2 um gate, dclk lagged clk by about 110 ps at 1.62 V and -40 C, and the
data input that moves 0.2 ns after clk was caught on the same edge: every
write of the quick bench at ss_cold wrote the same word. Doubling the gate
left 104 ps. The data inputs now pass two long-channel inverters, so they
move 201 ps after dclk at ss_cold (quick bench probe).

1.19 Sense-enable buffer delay
------------------------------

A balanced first inverter in se_buffer added 85 ps at tt, because its input
rides a ramp of about 90 ps. A wide nfet lowers its threshold, which brought
the buffer to about 60 ps at the same input load (quick bench probe, tt).

1.20 Wordline killed early behind the buffer
--------------------------------------------

With the buffer, sense-enable at the amplifier lags the detector by two more
stages than the kill, and wl_at_se fell to 85.4 % at ff_hot and 88.2 % at
sf_hot (quick bench). The kill's detector input device went from 3 to 2 um,
and its copy in the skew stage with it. Taking the kill through two more
inverters instead made the wordline fall 134 ps after sense-enable at tt and
was undone.

1.21 Skew stage faster than the sense path
------------------------------------------

Once the skew stage ended in the same buffer as sense-enable, the smallest
dV at tt fell from 407 to 298 mV on the old replica column (quick bench). The
old skew copy had run about 50 ps ahead of the sense path, and part of the
old differential came from that error rather than from the replica.

1.22 Replica column halved
--------------------------

Sixteen replica cells on half the old capacitance, with codes 16, 12, 4
and 1, gave 24 mV and wl_at_se 55.8 % at tt (quick bench). The differential
does not scale with C/k alone, since the lighter dummy wordline also brings
sense-enable earlier. The column's own riser and wire turned out to be about
a whole row's load, so it now holds nine replica cells (one on vss for load
only in the first cut) and sixteen held-off bitcells, 43 fF of dummy bitline
against 77.5 fF measured the same way on the old column (known-current copy
of the dummy-capacitance deck at tt).

1.23 Wordline never reached full swing on the merged macro
----------------------------------------------------------

The new column was tuned with codes 8, 7, 3 and 1 against the old skew
stage. Combined with the matched skew stage of 1.21, the detector fired
before the row wordline had risen: it peaked at 37 to 52 % at tt and 15 to
32 % at ff_hot, and the quick bench read wrong words at every corner. Codes
6, 5, 2 and 1 left ff_hot unable to reach 90 %. Codes 6, 4, 2 and 1 read
every word at tt, ss_cold and ff_hot, the three corners run, with 291 mV at
tt, 324 mV at ss_cold and 223 mV at ff_hot (quick bench); the whole sign-off
run later read every word at all five corners. The 150 to 200 mV aimed at for tt is therefore not
reached: at ff_hot the kill follows the detector so closely that a smaller
differential leaves the wordline below 90 % at sense-enable.

1.24 Sense-enable load raised by the precharge restart
------------------------------------------------------

The restart NAND added 1.7 um of gate on se_far, and load_match_se rose to
1.13 at tt (quick bench). The gates of the reset and of the restart on
se_far (3.4 um) are now counted against the sense-enable wire, 1.2 fF a
segment less, which gave 1.01 at tt and 0.96 at sf_hot.

1.25 Dummy wordline light at fs_cold
------------------------------------

With nine dummy-row cells the dummy wordline rose in 0.88 times a row
wordline's time at fs_cold and 0.92 to 0.94 elsewhere (words bench, whole
sign-off run at the 6, 4, 2 and 1 code table). A tenth
cell on the third segment brings it nearer a row. Eleven cells overshot to
1.06 at tt and 1.04 at fs_cold (quick bench).

1.26 Wordline fall after sense-enable
-------------------------------------

The wordline fell 77 ps after sense-enable at the far slice at tt and 117 ps
at ss_cold (quick bench), because its 90 to 50 % fall took 40 to 57 ps and the
kill path scales with the corner differently from the sense path. The
output nfet of wl_driver went from 2.5 to 4.0 um and its en pfet from 1.26 to
2.5 um, which brought the fall to about 29 ps at tt, and the kill's detector
device went from 2.0 to 1.1 um to move the kill back behind the amplifiers.
At 1.3 um the kill met 57 ps at ss_cold but left the wordline at 82.8 % at
sense-enable at ff_hot. The first read after a write was killed late, because
hold rose through a 0.42 um pull-up into about 20 fF of kill gates; that
pull-up is 1.68 um. The quick bench then gave 47 ps at tt, 39 ps at ff_hot,
55 ps at sf_hot, 58 ps at fs_cold and 63 ps at ss_cold, so the row stays
pending at ss_cold.

1.27 Power-up bench at the default tolerance
--------------------------------------------

The power-up bench at ff_hot read one to four bits wrong in seven of its
eight forced states, and a copy with a 10 ps step gave a different count
from the same state. In the failing read the wordline was killed at 36 % of
its swing, with time steps of 100 ps around the edge. With reltol=3e-4, as
the words bench uses, every state read right at ff_hot in 4.2 minutes.

1.28 Known limits of the timing figures
---------------------------------------

The words and quick benches keep ngspice's time steps up to 100 ps at
reltol=3e-4. A probe copy of the quick deck at 10 ps steps moved the
smallest differential at tt from 181 to 205 mV and the wordline at
sense-enable at ff_hot from 86.6 to 90.2 % on an intermediate design, so the
rise-time ratios, the wordline level at ff_hot (91.3 % in the CI run) and
the wordline fall carry errors of a few percent from the step. These rows
are judged at the benches' own steps.

The dummy wordline's load is the same at every code in gates and wire, but
only replica cells that store 0 form a channel under their gate, so the load
it sees while switching still moves with the code. A standalone deck of the
earlier column gave a rise ratio of 0.77 at code 3 against 1.03 at code 1;
the load_match rows are judged at code 1 only.

The dummy row carries no wire of its own beyond its cells, which assumes
that the dummy wordline is routed only as far as the replica column. If a
floorplan takes it across the array, its bare wire (about 6.8 fF) must be
counted against the dummy-row cells again.

1.29 Reads that follow writes
-----------------------------

A nine-cycle sequence at 5 ns and trim code 1 (write 0000 to words 0 and 21,
read 0, write 1111 to 0, read 21, read 0, write 1111 to 21, read 0, read 21)
read word 21 wrong at ss_cold, sf_hot and ff_hot in the review of the built
macro. The amplifier's input carried about 290 mV of the right sign at
sense-enable but its inner nodes only about 30 mV, and in the write cycles the
latch hung near 0.7 V on both nodes.

The same sequence was run as a probe copy of the quick deck at commit 931d1cb
at three tolerances. The outcome depends on the tolerance alone.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 46

   * - Corner
     - reltol
     - Reads wrong
     - Smallest latch differential, remarks
   * - ss_cold
     - 1e-3
     - 4 of 6
     - 10 to 20 mV on the wrong reads; the latch hangs near 0.7 V in the
       writes; the row wordline rises 115 to 160 ps later than at 1e-4
   * - sf_hot
     - 1e-3
     - 1 of 6 (one bit)
     - the wrong read shows -70 mV against 203 mV at the input
   * - ss_cold
     - 3e-4
     - 0 of 6
     - 144 mV; the row wordline and sense-enable within 30 ps of the
       1e-4 run
   * - sf_hot, ff_hot
     - 3e-4
     - 0 of 6
     - 84 and 94 mV
   * - ss_cold
     - 1e-4
     - 0 of 6
     - 150 mV

At the default tolerance the time step near the wordline and sense-enable
edges reaches 100 ps, and the wordline's rise, the coupling of sense-enable
into the latch and the latch's decision are not resolved, as in 1.27. Every
bench of the macro that judges reads runs at reltol=3e-4, where the sequence
reads right at every corner. The pattern bench keeps the default tolerance at
tt, where the sequence also read right at 1e-3.

The converged runs still showed a real fault of the same sequence. The
amplifier's inner nodes were refilled after each sense only through the pass
gates, the read mux and the bitline precharge. After a write the reset comes
late (sense-enable fell 1.3 ns before the next clock edge at ss_cold), so the
node that had resolved low was still 40 to 50 mV short at the next edge
(1.574 against 1.628 V at reltol=1e-4), and after each read the refill
drew the read bitline down by up to 160 mV while precharge was on. The offset this
leaves carries the previous cycle's data, so a read of the opposite data
starts against it. The amplifier's input pair now has a precharge leaf of its
own on the bitline precharge line (``Xinput`` in ``macro/slice.sp``). The
inner nodes then refill through one pass gate, and in the same deck at
ss_cold both nodes and both inputs sat at 1.620 V at every clock edge.

The hazard bench, whose read starts from the bench's own precharge, moved
too. Before the change the amplifier's flip point at tt sat at -37.9 mV
(hazard bench at tt, commit 931d1cb), far from the +1.3 and +2.8 mV that the
same bench gave at ss_cold and ff_hot. With the input precharge it sits at
+1.3 mV at tt (hazard bench at tt, commit e85a89c). The read energy at tt rose from 4.21 to 4.26 pJ (energy
bench at tt, commit d6d45cb), and the smallest latch differential of the
interleave bench at sf_hot fell from 83.7 to 78.7 mV, with the input pair's
extra junctions on the amplifier's input.

1.30 Stacked leaves and their rail taps
---------------------------------------

The shared rail drawing (``tap_rail`` in layout/gate_draw.tcl) sets its tap
0.07 um inside the rail's outer edge. Two leaves stacked edge to edge then
leave their taps 0.14 um apart against the 0.27 um of diff/tap.3, and the
first stack of sense_amp on se_buffer failed DRC with two errors. Each group
of leaves now meets its neighbour in one of three ways. The column leaves
(precharge, col_mux, write_driver) draw their taps 0.20 um inside the shared
edge, so they abut edge to edge. The amplifier-side leaves (sense_amp,
se_buffer, dout_latch) share one rail, the upper leaf placed 0.48 um into
the lower one. The row leaves run their taps to the row edges, so mirrored
rows merge them. The precharge's vss rail carries no tap, since the array's
row 0 taps that rail.

The column tile first placed the amplifier-side leaves from their bounding
boxes, and the wells that run 0.11 um past se_buffer's and sense_amp's rails
shifted the shared rails by that much. Magic reported a tap partly
overlapping between subcells. The tile now takes each leaf's height from its
rails.

1.31 Sense amplifier at the slice pitch
---------------------------------------

The amplifier was redrawn from 10.4 to 9.68 um wide (9.68 by 11.00 um) with
its sizes, its D A B B A D input row and its equal inner-node tracks kept.
In the first redrawing, se ran up the right edge beside the gate wire of
r1's inverter, and the extraction gave sb 0.179 fF to se against 0.136 fF
for sa, and blb 0.101 fF against 0.068 fF for bl. The hazard bench's flip
point at tt moved from +1.31 mV (the amplifier drawn at 10.4 um) to
+6.75 mV. se now climbs the cell's axis on metal3 from the pass gates' li to
one foot-gate contact on the axis, and bl and blb drop to metal3 1.4 um each
side of it. The coupling to se is then equal within 1 % on each pair (sa
0.244 and sb 0.247 fF, bl and blb 0.532 fF each), and the flip point sits
at -4.74 mV (hazard bench at tt). The imbalances that remain were present
before the change and were not traced further: sb 0.959 fF to the tail
against 0.844 fF for sa, sb 0.686 fF to vdd against 0.607 fF, r1 0.144 fF to
se against 0.038 fF for r0, and the d track 0.091 fF to sa against 0.037 fF
to sb. A metal1 riser on the axis made the imbalance worse (0.473 against
0.293 fF), because the metal1 gate stubs beside the axis are not mirror
images.

The locked offset row on the extracted amplifier gives a sigma of 8.49 mV
over 40 samples at tt (timing-core configuration, run while drawing) and
8.57 mV in the CI run of commit 885e09a, against 10.52 mV for the amplifier
drawn at 10.4 um.

1.32 Sense-enable buffer input drawn as a track
-----------------------------------------------

se_buffer was first drawn with its input as a metal3 track across the
slice's full width, and with it extracted the words bench at tt gave the
wordline at 78 % of vdd at sense-enable and load_match_se 1.14 (the other
leaves of the column side from their schematics). The sense-enable and skew
lines are modelled as wordlines whose estimated load counts every wire, so
the track added its capacitance twice. The input is now a pad on metal3;
the lines themselves are drawn beside the column periphery with the matched
loads.

With the pad, the extracted buffer still brought sense-enable at the far
slice 23 ps later at code 1 (trim bench at tt, 746.8 against 770.1 ps from
cki), from the drawn wire on mid and on the amplifier's se net, whose
estimate of 1 fF had covered less than the drawn net. The wordline kill,
which does not pass the buffer, then began before sense-enable, and the
words bench at tt gave 89.5 % at sense-enable, with 82 % at ff_hot. The
buffer's input nfet went from 1.26 to 1.68 um and its output pfet from 4.0
to 5.5 um, which gave 755.4 ps (trim bench at tt).

1.33 Read mux and the amplifier's input (R41)
---------------------------------------------

At sense-enable at tt the amplifier's input lagged its bitline by 181 mV on
the falling side. The read mux pfets went from 2.0 to 4.0 um, which halved
the lag. The figures below come from a probe copy of the energy bench at tt
(last read, sense-enable at 71.19 ns, slice 0, column 1 selected), with the
column-side leaves from their schematics. The energy total is the energy
bench's own figure.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 14 26

   * - Read mux
     - Bitline pair
     - Amplifier input
     - Lag
     - Unselected bl2, read energy
   * - 2.0 um
     - 1.806 / 1.375 V (431 mV)
     - 1.850 / 1.556 V (294 mV)
     - 181 mV
     - 1.020 V (lowest 0.781 V), 4.257 pJ
   * - 4.0 um (kept)
     - 1.811 / 1.465 V (345 mV)
     - 1.832 / 1.557 V (275 mV)
     - 92 mV
     - 1.058 V (lowest 0.828 V), 4.311 pJ

The wider mux adds junction to every bitline, so the pair itself develops
less, and the differential at the amplifier hardly changes. Two other sizes
were tried and not kept. A 4.0 um mux with the sense-line estimate halved to
1 fF gave a 90 mV lag at the same energy, and the drawn sense line (about
5.7 fF, most of it in col_mux) does not support a smaller load. Amplifier
pass gates of 3.0 um with the 2.0 um mux gave a 222 mV lag, because the
sense-enable edge kicked sbl up to 1.90 V through the larger gates.

1.34 Wordline driver at the row pitch
-------------------------------------

wl_driver was redrawn one row tall (9.24 by 4.62 um) with its sizes kept as
fingers. With it and the drawn decoder leaves extracted, and every other new
leaf from its schematic, the words bench at tt gave load_match_dwl 0.912 and
load_match_se 0.906 (1.042 and 1.031 before), wl_fall 57.6 ps (48.5 ps) and
access 1.395 ns (1.320 ns). The driver alone took load_match_dwl to 0.929;
its in and en wires carry about 1.2 fF against 0.5 fF before, and its mid
and wl diffusions grew by about 0.6 um2 each. The extracted decoder adds
about 50 ps to the access and to sense-enable.

The leaves met smaller slips on the way, each fixed before it was kept:
poly contacts too close to p-diffusion in row_and and the column leaves
(licon.9 with psdm), the nwell 0.26 um from the stacked nfets of
predecode_clock, a metal3 jog of two predecoded clocks at one height in the
row tile (a short of pclk0 to pclk1), a tap sliver between predecoder rows,
nwell notches between leaves, and a kill line run past row 0 over the
risers of pclk0 and pclk2, which DRC cannot see and the tile's extraction
found.

1.35 Matched loads with the drawn periphery
-------------------------------------------

With every drawn leaf extracted (words bench at every corner, the sense-enable
wire at 2.2 fF and the skew wire at 3.4 fF a segment, ten dummy-row cells),
the wordline stood at 82 % of vdd at sense-enable at ff_hot and 89.5 % at tt,
load_match_dwl fell to 0.86 at ff_hot and fs_cold, and dv_latch to 47 mV at
ff_hot. The drawn decoder and wordline driver slowed a row's wordline, and the
extracted sense-enable buffer slowed sense-enable behind the kill (1.32). The
buffer was resized (1.32), the skew wire went to 1.4 fF a segment so that the
row clock leads by the decoder's extra delay, and the sense-enable wire to
1.4 fF, counting the drawn buffers' input against it. An eleventh dummy-row
cell gave load_match_dwl 0.885 to 0.944, and a twelfth is kept (0.913 to
1.073 in the CI run of commit 885e09a). The words runs at the eleven-cell
step, on the working tree between commits 9a55f31 and 885e09a, gave, at tt, ss_cold, ff_hot, sf_hot and fs_cold, the
wordline at 97.7, 97.6, 93.3, 94.5 and 99.1 % at sense-enable, dv_latch 95.7,
112.7, 64.5, 79.2 and 113.1 mV, and load_match_se 1.108, 0.942, 1.102, 1.128
and 0.923.

load_match_se cannot be brought inside 0.9 to 1.1 at every corner by the
estimated wire alone. The sense-enable wire in macro/ is a fixed capacitance,
while a row's wire is extracted in its cells and moves with the capacitance
corner, so the ratio spreads by about 20 % over the corners. A lighter
sense-enable wire (1.9 fF with the skew at 1.7 fF) gave 1.087 to 1.137 at
tt, ff_hot and fs_cold, and 2.2 fF with the skew at 2.2 fF gave 1.116 to
1.158 at tt, ff_hot and sf_hot. The cause of the spread given here is a
reading of the netlists, not a checked one. The row stays pending
until the sense-enable track is drawn with the matched loads. wl_fall stays
pending at ss_cold and fs_cold with the figures of the sign-off run.

The pattern deck ran at ngspice's default tolerance. With the drawn
periphery, quarter 1 at tt read all 128 bits wrong at 1e-3 and all right at
3e-4, the tolerance of the other read benches (pattern bench at tt, quarter 1,
on the sources of commit 885e09a with the tolerance the only difference). The default tolerance's time-step error is that of 1.29, so the
pattern deck now runs at 3e-4 too.

1.36 Sign-off run of the drawn periphery
----------------------------------------

The CI run of commit 885e09a on eight cores, in a fresh clone with an empty
HOME, took 50 minutes and failed. periphery and timing_core passed (SIGNOFF
PASS; offset sigma of the extracted amplifier within its limit, precharge
restore met at ss_cold). sram failed on four rows and two fault items. One offset sample
(ff_hot, sample 22) found no flip point within +-120 mV. load_match_se ran
from 0.948 (ss_cold) to 1.139 (fs_cold), and wl_fall reached 67.2 ps at
ss_cold and 63.4 ps at fs_cold. Read energy rose to 5.01 pJ at tt. The
planted equalizer fault was no longer caught by model_error, and the riser
fault, listed as a miss, was now caught. Every other row held, with 0 wrong
bits in words, interleave and pattern at every corner it runs, the wordline
at 93.6 % or more at sense-enable and dv_latch 68.9 mV or more. The offset
sample, the equalizer fault and the energy rise are not traced yet. The
pending list was brought to these findings after the run, and no run of the
whole CI was made after that change.

2. Read energy
==============

Read energy at typical is above the 2.0 pJ limit after four attempts, and the
row stays on the pending list with its best figure. Each attempt below names
the energy bench run that measured it.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Attempt
     - Change
     - Read energy
   * - 0
     - First cut, with the replica fix of 1.2 not yet in
     - 4.46 pJ
   * - 1
     - Bitlines of the dummy row and the row-clock pad cells left open
       (together with the read-window changes of 1.3)
     - 3.77 pJ
   * - 2
     - Precharge devices 0.64 um and equalizer 0.42 um, precharge driver
       5.0/2.5 um
     - 3.64 pJ
   * - 3
     - Kill nets per predecoded group (four drivers each and an edge net for
       the dummy wordline and the skew stage), data registers clocked on
       writes only through a kit clock gate (``make energy-split`` at tt,
       schematic)
     - 3.56 pJ
   * - 4
     - All four timing-core cells extracted, code 1 moved from six to ten
       replica cells (1.10), data registers back on clk (1.12), timing
       benches at a tighter tolerance (1.13) (energy bench at tt in the
       whole sign-off run, extracted core)
     - 4.28 pJ

The split below comes from ``make energy-split``, which runs the energy deck
with each part of the macro on a supply of its own (``tools/split_energy.py``
writes that deck from the macro). The floors and budgets are those of the
read-energy budget in the architecture, section 5.3. Attempt 4 is the same
deck on the extracted core at the state of attempt 4, whose total (4.28 pJ)
agrees with the energy bench of the sign-off run. The drawn cells raised the
bitline, driver and replica parts, as section 2.2 explains.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Part
     - Attempt 2
     - Attempt 3
     - Attempt 4
     - Floor
     - Budget
   * - Bitlines and column mux
     - 1.07 (all slice parts)
     - 0.78
     - 1.05
     - 0.50 (all slice parts)
     - 0.53 (all slice parts)
   * - Sense amplifiers
     -
     - 0.13
     - 0.17
     -
     -
   * - Output latches and q
     -
     - 0.21
     - 0.21
     -
     -
   * - Input and cycle registers
     - 0.34
     - 0.28
     - 0.33
     - 0.25
     - 0.26
   * - Clock, precharge, window, selects, cycle logic
     - 0.74
     - 0.70
     - 0.70
     - 0.40
     - 0.42
   * - Wordline kill
     - 0.25
     - 0.24
     - 0.25
     - 0.06
     - 0.07
   * - Row decoder
     - 0.23
     - 0.23
     - 0.23
     - 0.10
     - 0.11
   * - Wordline, dummy, sense-enable and skew drivers with loads
     - 0.61
     - 0.61
     - 0.89
     - 0.45
     - 0.45
   * - Replica column, dummy bitline and precharge
     - 0.40
     - 0.39
     - 0.45
     - 0.16
     - 0.16
   * - Total
     - 3.64
     - 3.56
     - 4.28
     - 1.92
     - 2.00

2.1 What the attempts showed
----------------------------

A copy of the energy deck at 5 ps steps (attempt 3, tt, schematic, not kept)
put the selected wordline's fall 58 ps after sense-enable, although the group
kill net falls 61 ps after the detector. The wordline driver's 1.26 um pfet,
which lifts its NAND output when the kill arrives, sets that lag. The same
deck with those pfets at 2.5 um and the kill stacks at 6 um drew 3.58 pJ,
so a faster kill alone saved nothing.

The non-conducting replica cells hold their inner node at vdd through the
pull-up, so they feed the dummy bitline while it falls. With the replica
pull-ups turned off the macro drew 3.21 pJ (energy bench at tt, schematic),
but the sense-enable span fell to 1.51 (trim bench at tt), below the 1.6 of
the specification, because code 3 then fires too early. The change was not
kept.

Reading at code 0 instead of code 1 (ten cells instead of six, schematic)
drew 3.28 pJ and read correctly at tt, which was the basis of the new code
assignment of attempt 4.

The clock gate of attempt 3 delayed the data registers' clock behind the
address registers'. At ss_cold a data input that moved 0.2 ns after clk was
caught a cycle early in a write-margin run, so attempt 4 clocks the data
registers from clk again and pays about 0.05 pJ for it.

2.2 Why the limit is out of reach with the drawn cells
------------------------------------------------------

The floors of the architecture's budget were set from estimated wire loads.
The drawn cells, under the kit's ordinary logic rules, carry more. A bitcell
is 2.42 by 4.62 um, a bitline carries 1.08 fF a cell and a wordline 0.84 fF
a cell of wire in the extraction, and the dummy bitline carries 68 fF
(figures from the extracted netlists of ``signoff extract``).

With those loads the parts' floors are as follows, at 1.8 V. Each is the
charge that its capacitance must draw once a read, estimated from the
extracted capacitances above and the swings of the attempt-3 probe.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Part
     - Floor with the drawn cells
   * - Twelve unselected bitlines, about 19 fF each, falling 0.9 V before
       sense-enable at dV near 400 mV
     - 0.37 pJ
   * - Four selected bitlines with the amplifier's inputs, about 21 fF
       each, falling 0.5 V
     - 0.08 pJ
   * - Four wordline-class nets (row, dummy, sense-enable, skew), each
       about 30 fF of wire, access gates and driver drain, full swing
     - 0.39 pJ
   * - Sense-enable's four amplifier feet and pass gates, about 30 fF
     - 0.10 pJ
   * - Dummy bitline, about 72 fF falling 1.6 V
     - 0.21 pJ
   * - Thirteen kit registers and the cycle flip-flop
     - 0.33 pJ
   * - Precharge line, 17 columns of gates and 20 fF of wire, about 57 fF
     - 0.18 pJ
   * - Sense amplifiers, output latches and q loads
     - 0.30 pJ
   * - Decoder and kill, one group switching
     - 0.17 pJ
   * - Total
     - 2.13 pJ

These floors alone exceed the 2.0 pJ limit before any driver's internal
nodes, crowbar current or margin on dV are counted, so the row is out of reach
with this array and these cells. A smaller bitcell under the kit's SRAM rules
or a shorter bitline swing than the 100 mV limit needs margin for are the
only levers large enough, and neither is within this design.

2.3 Attempts on the revised budget
----------------------------------

The revised plan set a budget of 2.65 pJ from floors of about 2.4 pJ
(architecture, section 5.3) and named its levers. The attempts below were
made on the extracted timing core, and each split comes from
``make energy-split`` at tt on the state named.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Attempt
     - Change
     - Read energy at tt
   * - 5
     - Precharge restarted at sense-enable on reads, the dummy bitline's own
       precharge, the write-extension chain and the data registers switched
       on writes only, precharge devices 1.0 um (1.17)
     - 4.33 pJ (energy bench)
   * - 6
     - Sense-enable and the skew stage at a row's load through one
       se_buffer a slice, the replica column halved to 43 fF with codes 6,
       4, 2 and 1, the dummy row at a row's load
     - 4.22 pJ (energy bench, whole sign-off run before 1.25 to 1.27)
   * - 7
     - Faster wordline fall and later kill (1.26), ten dummy-row cells,
       hold pull-up widened
     - 4.21 pJ (energy-split deck at commit 54447e1)

The split of attempt 7 against the floors and budget of the revised plan is
listed below, in pJ. Attempt 4 is repeated from 2.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Part
     - Attempt 4
     - Attempt 7
     - Floor
     - Budget
   * - Bitlines and column mux
     - 1.05
     - 0.85
     - 0.49
     - 0.52
   * - Sense amplifiers
     - 0.17
     - 0.17
     - 0.10
     - 0.12
   * - Sense-enable buffers
     -
     - 0.31
     -
     -
   * - Output latches and q
     - 0.21
     - 0.21
     - 0.12
     - 0.15
   * - Input and cycle registers
     - 0.33
     - 0.28
     - 0.25
     - 0.28
   * - Clock, precharge, window, selects, cycle logic
     - 0.70
     - 0.78
     - 0.40
     - 0.45
   * - Wordline kill and write extension
     - 0.25
     - 0.22
     - 0.14
     - 0.16
   * - Row decoder, row and dummy paths
     - 0.23
     - 0.23
     - 0.22
     - 0.23
   * - Four wordline-class drivers with their loads
     - 0.89
     - 0.92
     - 0.58
     - 0.60
   * - Replica column, dummy bitline, its precharge
     - 0.45
     - 0.23
     - 0.12
     - 0.14
   * - Total
     - 4.28
     - 4.21
     - 2.42
     - 2.65

The halved dummy bitline saved what the plan expected of it. The bitlines
saved 0.20 pJ, far short of the budget, because dV at code 1 stays near
290 mV at tt (1.23): with a smaller differential the wordline at ff_hot has
not reached 90 % when sense-enable fires. The sense-enable buffers cost
0.31 pJ, which the plan counted inside the driver floor, and the drivers
themselves did not fall, since the sense-enable net now swings a row's wire
and four buffer inputs and the skew stage carries the same. The clocking
part rose by 0.08 pJ with the wider precharge gates and the restart gates,
and the precharge restarted at sense-enable returns the same charge earlier.
The floors were not restated from a new probe of this state. The part above
its floor is largest in the bitlines and the drivers, and the next lever is
a kill that tracks the row at ff_hot, so that dV can come down to the 150 to
200 mV of the plan.

Attempts 5 to 7 are also recorded one a file in doc/energy (attempt_5.rst,
attempt_6.rst and attempt_7.rst), each with its change, its run, its total and
its split against the floors, and the locked row names those three files as
its out-of-reach records. The splits of attempts 5 and 6 were run for those
records on commits df4d3ed and 5f5f7cc with the split grouping of commit
54447e1, and gave 4.33 and 4.23 pJ. The amplifier's input precharge of 1.29
raised the energy bench at tt to 4.26 pJ (CI run of commit e85a89c pinned to
two cores), so attempt 7's 4.21 pJ stays the best figure.

2.4 Read cycle at tt
--------------------

The read cycle below comes from a probe copy of the quick deck with the
cycle's nets saved (tt, extracted core, the design of attempt 7, not kept in
the project), read at 40 ns, in ps from the clock pin's half-supply
crossing. The wordline and sense-enable are those of the far slice, and the
dummy wordline is taken at the far replica gate.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Event
     - Time (ps)
   * - cki rises
     - 324
   * - Precharge ends
     - 463
   * - Row clock rises
     - 578
   * - Dummy wordline rises at the replica cells
     - 604
   * - Detector fires
     - 803
   * - Row wordline rises
     - 850
   * - Sense-enable crosses half supply at the amplifier
     - 995
   * - Row wordline falls through half supply
     - 1041
   * - Bitline precharge restarts
     - 1181
   * - Dummy bitline precharge restarts
     - 1183

Against the probe of the built macro (architecture, section 5.3), the
wordline now falls 46 ps after sense-enable rather than 86 ps, and the
bitline precharge restarts 186 ps after sense-enable rather than 373 ps. The
bitline restart and the reset's restart of the dummy bitline fall together
at tt because both follow sense-enable by a similar depth of gates.

3. Simulation time
==================

The first macro's whole sign-off took 17 to 21 minutes on eight cores. With the
extracted timing core, the tighter tolerance of 1.13 and the new benches, the
CI run of commit b67a498 in a fresh clone took 40 minutes on eight cores, of
which the macro's benches took 35. Their core time, from each run's start and
end, is listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Bench
     - Runs
     - Core-minutes
     - Longest run (min)
   * - words
     - 5 corners
     - 104.3
     - 22.0
   * - write_margin
     - 40 samples at fs_cold and at ss_cold
     - 79.7
     - 1.2
   * - pattern
     - 4 quarters at tt
     - 50.4
     - 13.0
   * - offset
     - 120 samples
     - 15.4
     - 0.2
   * - powerup
     - 3 corners
     - 12.7
     - 4.7
   * - trim
     - 5 corners
     - 8.0
     - 1.8
   * - energy
     - tt
     - 4.0
     - 4.0
   * - hazard
     - 3 corners
     - 2.6
     - 0.9
   * - snm
     - 200 samples
     - 1.4
     - 0.0

That is 279 core-minutes against the 172 to 182 of the plan, and the faults
(six trim runs) and the timing core add about 8 more. Each ngspice run of the
macro holds about 2.5 GB, so eight at once use most of the machine's 24 GB, and
a run started beside them was killed for memory. As the plan allows, the
ss_cold half of the write-margin bench left CI for ``make write-margin-ss``
(3-sigma point 629 ps, mean 734 ps, sigma 35 ps, in the run above), which
leaves about 250 core-minutes. On a two-core machine that is still about two
hours, at the CI limit.

The model bench (about 6 minutes and up to 3.2 GB a corner), the logic and
flow benches and three more faults came next. The CI run of commit 422d12c in
a fresh clone took 61 minutes on eight cores with at most seven simulations at
once: 34 minutes for the rows, 26 for the faults, of which the model bench
under the equalizer fault ran its five corners one after another, and a
minute for the timing core. On a two-core machine the run would pass the
two-hour limit. The words bench at the tighter tolerance (104 core-minutes)
and the serial model runs of the fault are the places to cut.

The revised macro's CI run (commit 54447e1, fresh clone, 8 cores) took 55
minutes, with ``make write-margin-ss`` running beside it on one core for its
first 38 minutes. The words bench now writes and reads one word a row, 45
cycles against 79, and the write margin is judged at ff_hot as well as
fs_cold. The core time of each bench, from each run's first and last file,
is listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Bench
     - Runs
     - Core-minutes
     - Longest run (min)
   * - write_margin
     - 40 samples at fs_cold and at ff_hot
     - 70.1
     - 1.0
   * - words
     - 5 corners
     - 63.1
     - 14.1
   * - pattern
     - 4 quarters at tt
     - 46.2
     - 11.7
   * - offset
     - 120 samples
     - 38.8
     - 0.4
   * - model
     - 5 corners
     - 16.0
     - 3.2
   * - powerup
     - 3 corners
     - 15.6
     - 5.3
   * - trim
     - 5 corners
     - 8.6
     - 2.0
   * - hazard
     - 3 corners
     - 7.0
     - 2.4
   * - energy
     - tt
     - 4.7
     - 4.7
   * - flow, snm, logic
     - once, 200 samples, once
     - 4.9
     - 2.9

That is 275 core-minutes for the rows. The faults took 13 minutes after
them and the timing core 2. The 40 minutes aimed at were not reached.
The words run at ss_cold (14.1 minutes) is past the 12 minutes aimed at for
one run; it ran beside seven others. The offset and hazard benches grew with
the macro's column behind the amplifier (1.5 and 2.3 times their earlier
time), and the write margin at ff_hot added about 35 core-minutes. On a
two-core machine the rows alone would take about 2.3 hours, past the CI
limit; the write-margin samples and the pattern quarters are the places to
cut next.

3.1 Shortened benches
---------------------

The benches were shortened without dropping a row, corner, trim code,
sample, read, word or check, and without touching a circuit. Three kinds of
change were made. The write-margin and trim runs now start with the supply on
from the operating point, and the model's read starts its cycles 7 ns earlier
after the same supply ramp, so each judged cycle still follows a real one.
The offset and hazard searches run each search step to 3 ns first and run it
again to the full length only when the latch has not resolved by then. Both
runs take the same time steps up to 3 ns, so the decision and the figure are
those of the long run. Device bypass (``.option bypass=1``), with which
ngspice skips the evaluation of a transistor whose voltages and currents have
not moved within the tolerance, is set in the write-margin, trim, power-up,
words and pattern decks. The changes of each bench are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Bench
     - Change
   * - write_margin
     - Supply on from the operating point in place of a 2 ns ramp. Edges at
       1, 6 and 11 ns in place of 4, 9 and 14 ns, and 14.5 ns in place of
       17.5 ns. The first write still sets the cell, so both judged writes
       follow a real write cycle. Device bypass.
   * - offset
     - Each of the 10 search steps runs to 3 ns and runs again to 6 ns only
       if the latch has not resolved.
   * - hazard
     - The same for the flip-point search. The 16 judged reads still run
       10 ns each.
   * - model
     - The read deck's first edge at 3 ns in place of 10 ns after the same
       supply ramp, 27 ns in place of 34 ns. The dummy bitline capacitance
       deck at steps of at most 5 ps in place of 1 ps.
   * - trim
     - Supply on from the operating point, edges at 1 to 21 ns in place of
       10 to 35 ns, 26 ns in place of 35 ns. Device bypass.
   * - powerup
     - q read 4 ns after the read's edge in place of 4.8 ns, 12.1 ns in
       place of 12.9 ns a state. Device bypass.
   * - words, pattern
     - Device bypass, set by the generator.

Each bench was run at tt in its long form (commit 931d1cb) and in its short
form (the commit named) with ``signoff sim``, one ngspice process a run, on
the shared eight-core machine while other simulations ran beside them. The
two forms of write_margin, offset at tt, model, trim at tt and pattern ran
side by side. The others ran at different times, so their ratios carry the machine's
load as well. Minutes are those of one run, from the run's first file to its
last, and for sampled rows the mean over the samples. The figures of both
forms are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 32 32

   * - Bench, runs, short form
     - Long (min)
     - Short (min)
     - Figures, long form
     - Figures, short form
   * - write_margin, 10 samples, 1b40e1c
     - 0.61
     - 0.44
     - 3-sigma point 218.93 ps, margin_0 263.12 to 345.72 ps and margin_1
       263.68 to 353.58 ps
     - 218.62 ps, 263.13 to 345.78 ps and 263.70 to 353.42 ps. No sample
       moved by more than 0.93 ps.
   * - offset, 10 samples, 1b40e1c
     - 0.26
     - 0.17
     - sigma 12.02 mV
     - 12.02 mV, every sample equal
   * - offset at ss_cold, 4 samples, 1b40e1c
     - 0.28
     - 0.24
     - sigma 13.3 mV
     - 13.3 mV, every sample equal
   * - hazard, 1b40e1c
     - 1.61
     - 1.00
     - flip points -37.864 and -37.873 mV, 0 errors
     - the same
   * - model, 7b14f1d
     - 2.25
     - 1.98
     - error 9.51 %, dV read 298.1 mV, model 270.6 mV, C_dbl 44.22 fF,
       residual 19.2 ps, dV by code 186.6, 270.6, 506.0, 812.2 mV,
       pfail at code 1 3.77e-72
     - 9.44 %, 298.1 mV, 270.8 mV, 44.23 fF, 19.2 ps, 186.7, 270.8, 506.4,
       812.4 mV, 2.89e-72
   * - trim, 1a69640
     - 1.27
     - 0.94
     - delays 616.27, 671.51, 809.15, 1069.8 ps, span 1.7360, monotonic
     - 616.23, 671.76, 809.16, 1069.8 ps, 1.7361, monotonic
   * - trim at ss_cold, 1a69640
     - 1.31
     - 0.96
     - 911.03, 1012.6, 1310.5, 1828.1 ps, span 2.0066, monotonic
     - 922.3, 1012.5, 1310.4, 1828.0 ps, 1.9821, monotonic
   * - trim at ff_hot, 1a69640
     - 1.27
     - 0.98
     - 487.0, 525.66, 626.26, 826.03 ps, span 1.6962, monotonic
     - 491.4, 525.63, 626.26, 825.96 ps, 1.6808, monotonic
   * - trim at sf_hot, 1a69640
     - 1.20
     - 0.96
     - 746.07, 806.46, 965.89, 1318.3 ps, span 1.7670, monotonic
     - 746.47, 806.40, 965.89, 1318.3 ps, 1.7660, monotonic
   * - powerup, 1b40e1c
     - 3.68
     - 3.16
     - 0 errors in eight states, q at 1.80 V and within 10 uV of 0 V
     - 0 errors, 1.80 V and within 40 uV of 0 V
   * - words, 2603dc1
     - 9.52
     - 8.24
     - 0 errors, access 1.3199 ns, dV 290.44 mV, largest 302.27 mV, wordline
       at sense-enable 98.18 %, load match 1.0408 and 1.0297, latch 121.43 mV,
       precharge 100.28 %, wordline fall 48.43 ps
     - 0, 1.3199 ns, 287.38 mV, 302.41 mV, 98.57 %, 1.0418 and 1.0309,
       120.83 mV, 100.27 %, 48.48 ps
   * - words at ss_cold, 2603dc1
     - 10.35
     - 7.99
     - 0 errors, access 2.0425 ns, dV 321.09 mV, largest 336.78 mV, wordline
       at sense-enable 99.56 %, load match 0.9592 and 0.9198, latch
       145.07 mV, precharge 99.88 %, wordline fall 63.51 ps
     - 0, 2.0414 ns, 319.27 mV, 338.12 mV, 99.60 %, 0.9590 and 0.9223,
       145.63 mV, 99.88 %, 63.77 ps
   * - pattern, quarter 0, 2603dc1
     - 9.40
     - 7.70
     - 0 errors
     - 0 errors

No figure moved by more than 1.3 % (trim's code-0 delay at ss_cold), apart
from the low q levels of the power-up bench, which stay within 40 uV of 0 V,
and the failure probabilities, which follow dV exponentially. pfail at code 1
moved from 10^-71.42 to 10^-71.54 while dV at that code moved by 0.07 %.

The estimate below scales each bench's core-minutes of the CI run of commit
54447e1 by its ratio of short to long at tt, with the offset at ss_cold and
the words at ss_cold scaled by their own ratios. It is an estimate, and no CI
run of the short forms has been made, on eight cores or on two.

.. list-table::
   :header-rows: 1
   :widths: 30 23 23 24

   * - Bench
     - 54447e1 (core-min)
     - Ratio
     - Estimate (core-min)
   * - write_margin
     - 70.1
     - 0.72
     - 50.5
   * - words
     - 63.1
     - 0.87, ss_cold 0.77
     - 53.3
   * - pattern
     - 46.2
     - 0.82
     - 37.8
   * - offset
     - 38.8
     - 0.64, ss_cold 0.87
     - 27.9
   * - model
     - 16.0
     - 0.88
     - 14.1
   * - powerup
     - 15.6
     - 0.86
     - 13.4
   * - trim
     - 8.6
     - 0.74
     - 6.3
   * - hazard
     - 7.0
     - 0.62
     - 4.4
   * - energy
     - 4.7
     - 1
     - 4.7
   * - flow, snm, logic
     - 4.9
     - 1
     - 4.9

That is about 217 core-minutes for the rows of the macro, against 275. The
timing core's offset rows use the same deck and shorten by the offset's
ratio. With the interleaved bench
of revision 5 the rows would take about 240 core-minutes, well past the 160
of the budget. The longest fault chain stays the equalizer fault's five
model runs, about 14 minutes against 8, and the trim faults take about
6 minutes each. The longest single run is words at ss_cold, about
11 minutes. Divided over two cores the rows alone would take about
110 minutes, so the pinned run would not land within 105 minutes either.

The cost of a macro run is its device evaluations. The words bench at tt with
bypass took 37,900 Newton iterations over 6,400 accepted and 1,800 rejected time
points, at about 9.4 ms of device evaluation and 2.2 ms of factoring an
iteration, so only fewer time points or cheaper ones would help much. The
following were tried and not kept, each on one run at tt.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Change
     - Result
   * - Device bypass in the model's read
     - dV of the first read 5 mV (1.7 %) lower, for 9 % less time
   * - Model read from the operating point, 20 ns
     - 32 % less time, but dV of the first read 6 mV lower and the residual
       1.1 ps (5.7 %) shorter, since the state that the supply ramp leaves
       differs from the settled one
   * - trtol 14 in the model's read
     - dV of the first read 17 mV (6 %) lower
   * - Gear integration in the model's read
     - 38 % more time, dV 7 to 13 mV lower
   * - reltol 5e-4 in the model's read
     - 13 % fewer iterations, dV of the second read 1.8 % higher
   * - Steps of at most 20 or 50 ps in the offset search
     - 2 to 3 times faster, but the decisions near the flip changed and
       the offset of one sample moved by 4 to 6 %
   * - Stop conditions to end a search step at resolution
     - ngspice in batch mode never halts on them
   * - Write margin from the operating point without the first write
     - 38 % fewer iterations, but the margin of the first judged write
       4.4 ps (1.5 %) longer without a real cycle before it
   * - itl4 of 6 and 20 in the model's read
     - no change at all, so no time point was rejected for want of
       convergence

3.2 CI on two and on six cores
------------------------------

Commit e85a89c (the shortened benches, device bypass in the words, pattern
and interleave decks, and the interleave bench) was run twice in fresh clones
with an empty HOME, side by side on the same machine: ``.ci/run`` pinned to
two cores (``taskset -c 0,1``), and ``.ci/run`` pinned to the other six. Both
exited 0 with sram SIGNOFF OPEN (read_energy, wl_fall and the listed riser
fault) and timing_core SIGNOFF PASS. The six-core run took 60 minutes. The
pinned run took 129 minutes, against the 105 of the budget and the 120 of
CI's limit (111 for the rows, 13 for the faults and 4 for the timing core),
so a two-core machine would not land it. The six-core run ran beside the
first hour of the pinned run, so both times carry some of the other's load.

The core time of each bench in the pinned run, from each run's first and
last file, is listed below with the six-core run's beside it.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Bench
     - Runs
     - Pinned (core-min)
     - Six cores (core-min)
   * - write_margin
     - 40 samples at fs_cold and at ff_hot
     - 50.7
     - 53.7
   * - words
     - 5 corners
     - 41.9
     - 43.4
   * - pattern
     - 4 quarters at tt
     - 30.4
     - 32.9
   * - offset
     - 40 samples at tt, ss_cold and ff_hot
     - 26.4
     - 28.0
   * - interleave
     - 5 corners
     - 24.4
     - 24.6
   * - powerup
     - 3 corners
     - 13.2
     - 11.3
   * - model
     - 5 corners
     - 11.7
     - 11.2
   * - hazard
     - 3 corners
     - 5.2
     - 4.9
   * - trim
     - 5 corners
     - 5.2
     - 5.3
   * - flow
     - 1
     - 3.7
     - 2.6
   * - energy
     - tt
     - 3.4
     - 3.8
   * - snm
     - 200 samples
     - 1.6
     - 2.0
   * - logic
     - 1
     - 0.2
     - 0.1
   * - Total
     -
     - 218.0
     - 223.8

The rows of sram took 218 core-minutes (111 minutes of wall time pinned) and the timing core's offset rows
about 8, against the 160 of the budget. The faults took 13 minutes of
wall time pinned and 12 on six cores, where equalizer_on's five model runs,
one after another, are the longest chain (about 12 minutes against 8). The
longest single run was words at fs_cold, 9.0 minutes pinned.

The budget is not met. The benches that cover every word (words, pattern and
interleave) take about 100 core-minutes at today's cost of a cycle, and the
write margin's 80 samples about 50. Device evaluation is nearly all of a
macro run's time (section 3.1), so the next savings must come from fewer
transistors in each run (a bench of one slice where a row allows it) or
fewer cycles in each write-margin sample's run, each of which needs its own
comparison.

With every periphery leaf extracted, ``.ci/run`` of commit 7b542a2 pinned to
two cores in a fresh clone with an empty HOME took 127 minutes and exited 0
(sram SIGNOFF OPEN on the items of signoff/pending, periphery and
timing_core SIGNOFF PASS). The rows of sram took 6648 s and the faults
730 s. That is past both the 105 minutes of the budget and the 120 of CI's
limit, so a two-core machine would still not land CI. The cause and the
places to cut are those above; no bench was shortened since.

4. Crossings
============

Each block's shortest bench ran once, without mismatch, at the corners where
the specification's ranges cross (``make crossings``, configuration
``benches/crossings.toml``). Slow devices at 1.62 V and -40 C are the
corner ss_cold. The figures are listed below, from runs of commit b67a498's
design in the working tree.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Bench and figure
     - ss_cold
     - ff, 1.62 V, 125 C
     - ff, high R and C
     - ss, low R and C
   * - quick: errors, access (ns), smallest dV (mV)
     - 0, 2.00, 336
     - 0, 1.33, 317
     - 0, 0.99, 365
     - 0, 2.00, 336
   * - quick: wordline at sense-enable (%)
     - 100.6
     - 98.9
     - 96.4
     - 100.6
   * - trim: span, monotonic
     - 3.13, yes
     - 2.19, yes
     - 2.57, yes
     - 3.13, yes
   * - snm: read SNM (mV)
     - 446
     - 368
     - 412
     - 446
   * - offset: nominal offset (mV)
     - 0.36
     - 0.30
     - 0.78
     - 0.36
   * - hazard: errors
     - 0
     - 0
     - 0
     - 0
   * - write_margin: margin at code 0 (ps)
     - 750
     - 285
     - 204
     - 749

Every block works and meets its rows at every crossing. The macro uses no
kit resistor or capacitor (its wire loads are estimates and Magic's extracted
capacitance), so the resistor and capacitor corners give the same figures as
the device corners alone, within 1 ps in the write-margin bench. Note that the
shortest write margin is at the fast corner (204 ps, nominal), where the
wordline pulse is shortest, not at fs_cold where the row is judged with
mismatch (437 ps mean). A 3-sigma run at ff_hot has not been made.

Typical devices at the four corners of the supply and temperature box were
added to the crossings. On the design of attempt 7 (commit 54447e1's
circuits) only the quick bench was run there, once each, from
``benches/crossings.toml``. The other benches of ``make crossings`` were not
rerun on the revised design, and the table above is that of the earlier
design.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - quick, typical devices
     - 1.62 V, -40 C
     - 1.62 V, 125 C
     - 1.98 V, -40 C
     - 1.98 V, 125 C
   * - errors, access (ns)
     - 0, 1.66
     - 0, 1.63
     - 0, 1.09
     - 0, 1.19
   * - smallest dV (mV)
     - 320
     - 208
     - 351
     - 225
   * - wordline at sense-enable (%)
     - 98.7
     - 98.4
     - 98.1
     - 97.0
   * - load match, dummy and sense-enable
     - 1.02, 0.96
     - 0.94, 0.91
     - 1.04, 0.96
     - 1.02, 1.01
   * - latch differential (mV)
     - 131
     - 83
     - 140
     - 93
   * - wordline fall after sense-enable (ps)
     - 52
     - 61
     - 38
     - 47

Every read was right across the box. The differential spans 208 to 351 mV
there, a ratio of 1.69, inside the 2.0 of the specification, with its
largest value at high supply and cold, as the review expected. The wordline
fall at 1.62 V and 125 C, 61 ps, is past the 60 ps aimed at.

5. Read model
=============

The model bench (model/bench.py) extracts its parameters at the running corner
and predicts the differential at the sense input when sense-enable crosses
half supply. The dummy bitline falls as

    C_dbl(V) dV/dt = -I_rep(V) * s_rep(V_dwl(t))

from the dummy wordline's half crossing to the detector's trip voltage, which
takes t_dbl. The reading line is a column and a sense side joined by the
mux and pass gates,

    C_col dV_col/dt = -I_cell(V_wl(t), V_col) - G(V) (V_col - V_sense)
    C_sense dV_sense/dt = G(V) (V_col - V_sense)

integrated from the wordline's rise for t_dbl + t_se - t_skew after its half
crossing. The other line follows the same network without cell current.

The parameters come from the decks in model/decks: I_cell against bitline and
wordline voltage (DC), I_rep and its wordline shape s_rep at each code (slow
ramps), the trip voltage (DC), the column and sense capacitances and the path
conductance G (fitted to two known-current runs, one into the column and one
into the sense input), and C_dbl (known current). The short read gives the
wordline edges, the lines' levels at the wordline's rise and the residual
t_se - t_skew. The attempts on the row are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 56 18 18

   * - Attempt
     - Model
     - tt
     - ss_cold
   * - 1
     - One capacitance a line, measured wordline edges (prototype on the
       model bench's tt data)
     - +20 %
     - not run
   * - 2
     - Column and sense side with a constant resistance, 2D cell current,
       measured wordline edges
     - -10 %
     - +31 %
   * - 3
     - As 2, with both lines' levels at the wordline's rise
     - -8 %
     - +22 %
   * - 4
     - As 3, with the path's conductance falling with its voltage
     - -9.8 %
     - -7.5 %

Attempt 4 stands: 9.79 % at tt, 7.52 % at ss_cold, 6.34 % at ff_hot, 7.58 %
at sf_hot and 8.22 % at fs_cold (sign-off run at commit 422d12c).
The model is low at every corner by 20 to 40 mV, and all of that comes from
t_dbl, which it puts 7 % short of the read's (102 against 111 ps at tt). The
dummy wordline's edge is taken where the dummy row enters the replica column,
so its delay inside the drawn column is not in the model, which is the likely
cause. A second gap is in the dummy bitline's capacitance deck, whose
control has its outputs open, so det rises without the sense-enable driver's
input as its load.

Two decks repeat what the macro already has. bitline_cap.sp writes out the
column of macro/column.sp without its precharge cell (cells and the 0.5 fF
wire), and read.sp repeats the supply, macro, load and input-buffer block that
tools/gen_benches.py writes into the words and quick decks. A change to
either source must be carried into these decks by hand.

With the equalizer left on (tests/faults/equalizer_on.patch) the read at tt
gives 302 mV while the model stays at 370 mV, an error of 22.8 % (model bench
in a patched copy at tt, with attempt 4 applied to that run's data).

On the revised macro (codes 6, 4, 2 and 1, 43 fF of dummy bitline, buffered
sense-enable) the model takes the dummy wordline at the gate of the replica
cell that conducts at every code, and sense-enable at each amplifier's
buffer. It stays within the row at every corner: 9.51 % at tt, 2.64 % at
ss_cold, 12.08 % at ff_hot, 12.07 % at sf_hot and 7.46 % at fs_cold (CI run
of commit 54447e1). It is still low, and t_dbl is still short (111 against
125 ps at tt), so the riser's delay was not the whole cause. The equalizer
fault gives 17 to 33 % in the same run and is caught at every corner.

The model bench took about 6 minutes a corner on one core, of which the
detector's DC sweep took 2.4 minutes under the sign-off's gmin stepping. A
400 ns ramp now gives the same threshold within 1.3 mV at tt in 7 s, and the
bench takes 2 to 3 minutes a corner.
