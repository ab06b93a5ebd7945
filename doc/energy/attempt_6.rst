.. ==============================================================================
.. attempt_6.rst -- read energy, attempt 6
.. ==============================================================================

===========================
Read energy, attempt 6
===========================

1. Change
=========

Sense-enable drives a row's wire and one se_buffer a slice, and the skew
stage ends in the same buffer, so both carry a wordline's load. The replica
column is halved to nine replica cells and 16 held-off cells, a dummy bitline
of 43 fF, with codes 6, 4, 2 and 1, and the dummy row carries nine cells.
Everything of attempt 5 is kept: the precharge restarted at sense-enable on
reads, the dummy bitline's own precharge, the quiet write-extension chain,
the write-only data clock and the 1.0 um precharge devices.

2. Run
======

The total was first taken from the energy bench of a whole sign-off run at
this state, 4.22 pJ at tt. The split below comes from ``make energy-split``
at tt on commit 5f5f7cc, with the bitcell, the replica column, wl_driver and
sense_amp extracted, run again for this record with the grouping of
``tools/split_energy.py`` as at commit 54447e1.

3. Total
========

The read energy is 4.23 pJ per access at tt in the energy-split deck, against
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
     - Attempt 6
     - Floor
     - Budget
     - Above floor
   * - Bitlines and column mux
     - 0.89
     - 0.49
     - 0.52
     - 0.40
   * - Sense amplifiers
     - 0.18
     - 0.10
     - 0.12
     - 0.08
   * - Sense-enable buffers
     - 0.31
     - counted with the drivers
     - counted with the drivers
     - 0.31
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
     - 0.80
     - 0.40
     - 0.45
     - 0.40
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
     - 0.85
     - 0.58
     - 0.60
     - 0.27
   * - Replica column, dummy bitline, its precharge
     - 0.26
     - 0.12
     - 0.14
     - 0.14
   * - Total
     - 4.23
     - 2.42
     - 2.65
     - 1.81

The halved dummy bitline brought the replica part from 0.45 pJ (attempt 4) to
0.26 pJ, which is what the plan expected of it. The bitlines stay 0.40 pJ
above their floor, because the code table was not retuned for a smaller dV
(290 mV at tt in the CI run of the later commit 54447e1). The
sense-enable buffers add 0.31 pJ that the plan counted inside the driver
floor, and the drivers themselves did not fall, since sense-enable and the
skew stage now each swing a row's wire and four buffer inputs.
