.. ==============================================================================
.. attempt_5.rst -- read energy, attempt 5
.. ==============================================================================

===========================
Read energy, attempt 5
===========================

1. Change
=========

On reads the bitline precharge restarts from sense-enable at the far slice,
two gate delays after the amplifiers' pass gates open, and the dummy bitline
has a precharge of its own on the reset. The write-extension chain starts
with a NAND on the write, so it stays still on reads, and the data registers
are clocked on writes only through a latched transmission gate, with their
inputs delayed to keep the hold time. The precharge devices are 1.0 um, so
that the latch node left at 0 V refills within the cycle (design notes,
1.17). Everything of attempt 4 is kept, among it code 1 at ten replica cells
on the 72 fF dummy bitline and sense-enable driving the amplifiers directly.

2. Run
======

The total was first taken from the energy bench at this state, 4.33 pJ at
tt. The split below comes from ``make energy-split`` at tt on commit df4d3ed,
the last commit of this attempt before the sense-enable buffers were merged,
with the bitcell, the replica column, wl_driver and sense_amp extracted. It
was run again for this record with the grouping of ``tools/split_energy.py``
as at commit 54447e1.

3. Total
========

The read energy is 4.33 pJ per access at tt in the energy-split deck, against
the 2.0 pJ limit of the specification and the 2.65 pJ budget of the
architecture, section 5.3.

4. Split against the floors
===========================

The split is listed below in pJ, beside the floor and budget of each part in
the architecture, section 5.3.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - Part
     - Attempt 5
     - Floor
     - Budget
     - Above floor
   * - Bitlines and column mux
     - 1.05
     - 0.49
     - 0.52
     - 0.56
   * - Sense amplifiers
     - 0.17
     - 0.10
     - 0.12
     - 0.07
   * - Sense-enable buffers
     - not in this design
     - counted with the drivers
     - counted with the drivers
     -
   * - Output latches and q
     - 0.21
     - 0.12
     - 0.15
     - 0.09
   * - Input and cycle registers
     - 0.29
     - 0.25
     - 0.28
     - 0.04
   * - Clock, precharge, window, selects, cycle logic
     - 0.83
     - 0.40
     - 0.45
     - 0.43
   * - Wordline kill and write extension
     - 0.20
     - 0.14
     - 0.16
     - 0.06
   * - Row decoder, row and dummy paths
     - 0.23
     - 0.22
     - 0.23
     - 0.01
   * - Four wordline-class drivers with their loads
     - 0.89
     - 0.58
     - 0.60
     - 0.31
   * - Replica column, dummy bitline, its precharge
     - 0.45
     - 0.12
     - 0.14
     - 0.33
   * - Total
     - 4.33
     - 2.42
     - 2.65
     - 1.91

The bitlines stay 0.57 pJ above their floor, since the code table was not
retuned (431 mV across the pair at tt in the probe of the built macro,
architecture, section 5.3). The replica part stays at 0.45 pJ with
the 72 fF dummy bitline, the largest part above its floor after the
bitlines, and the clocking part rose by 0.13 pJ against attempt 4 with the
wider precharge gates and the restart gates. The precharge restarted at
sense-enable returns the same charge earlier and saves none.
