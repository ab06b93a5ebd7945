.. ==============================================================================
.. design_notes.rst -- design failures met, with cause and fix
.. ==============================================================================

=====================
poise_sram design notes
=====================

1. Circuit failures
===================

Each failure below was seen in a simulation of the macro at typical (tt,
1.8 V, 27 C). Unless a project bench is named, the run was a nine-cycle copy of
the words deck (two writes and four reads, with inner nodes saved) that was
used while designing and is not kept in the project.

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

2. Read energy
==============

Read energy at typical is far above the 2.0 pJ limit, and the row stays on the
pending list. The attempts so far are listed below, each from the energy bench
at tt.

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

A run of the energy bench with each block on a supply of its own (a copy of
the top level kept outside the project) split the 3.64 pJ of attempt 2 as
follows: column slices 1.07 pJ, input and cycle registers 0.34 pJ, precharge
driver 0.23 pJ, kill gate and its copy's load 0.25 pJ, the rest of the
control 0.51 pJ, replica column and its precharge 0.40 pJ, row decoder
0.23 pJ, sense-enable driver 0.19 pJ, dummy wordline and dummy row 0.16 pJ,
skew stage 0.13 pJ and wordline drivers 0.13 pJ.

The bitlines swing 0.8 to 1.5 V at typical, well past the sensed differential,
because the wordline falls one kill gate and one driver after the detector
while the amplifier's inner nodes still lag the bitline (1.3). The dummy
bitline discharges almost to ground every cycle. Closing the row needs a
shorter window with a faster-tracking amplifier input, and leaner control
drivers.

3. Simulation time
==================

The first typical runs of the memory benches, with ngspice's default sparse
solver, are recorded below. The machine ran up to eight simulations at once.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Bench
     - Clock periods
     - Accepted points
     - Points per cycle
     - Wall time
   * - words, tt
     - 82 of 5 ns
     - 7,243
     - 88
     - 17.5 min
   * - pattern, tt, one quarter
     - 72 of 4 ns
     - 5,828
     - 81
     - about 20 min

The plan assumed 250 points per cycle at 34 ms each, about 9 s per cycle. The
macro takes far fewer points (88) but each costs about 145 ms, so a cycle takes
about 13 s. Part of the cost was the default solver: the nine-cycle words
deck took 2 min 18 s with it and 1 min 18 s with KLU and read the same data,
so every bench now runs with KLU. A step limit of 10 ps, tried first, forced
about 640 points per cycle. It was dropped for 100 ps after runs with 100 ps
and 500 ps limits gave the same clock-to-wordline and sense-enable times
within a few picoseconds.

With KLU, one whole `signoff run` of the configuration on a fresh clone took
17 minutes on eight cores, within 30 minutes. The core time of each bench in
that run is listed below. At about 95 core-minutes in all, a two-core machine
should take about 50 minutes.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Bench
     - Runs
     - Core-minutes
     - Plan
   * - words
     - 5 corners
     - 46.8
     - 30
   * - pattern
     - 4 quarters at tt
     - 32.2
     - 40
   * - trim
     - 5 corners
     - 3.6
     - 6
   * - energy
     - tt
     - 1.6
     - 2
   * - powerup
     - 3 corners
     - 7.8
     - none
   * - snm
     - 200 samples
     - 1.0
     - 10
   * - offset
     - 120 samples
     - 2.2
     - 20
