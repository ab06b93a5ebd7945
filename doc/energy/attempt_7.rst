.. ==============================================================================
.. attempt_7.rst -- read energy, attempt 7
.. ==============================================================================

===========================
Read energy, attempt 7
===========================

1. Change
=========

The wordline falls faster after sense-enable. The wl_driver output nfet is
4.0 um and its enable pfet 2.5 um, and the kill's detector device is 1.1 um,
so the kill comes later and the pulse ends soon after sense-enable (design
notes, 1.26). The dummy row carries ten cells, and the hold pull-up on we is
1.68 um. Everything of attempt 6 is kept: sense-enable and the skew stage at
a row's load through one se_buffer a slice, the replica column halved to
43 fF with codes 6, 4, 2 and 1, the precharge restarted at sense-enable on
reads and the data registers clocked on writes only.

2. Run
======

``make energy-split`` at tt on commit 54447e1, with the bitcell, the replica
column, wl_driver and sense_amp extracted. The energy bench of the CI run of
the same commit gave 4.21 pJ as well.

3. Total
========

The read energy is 4.21 pJ per access at tt, against the 2.0 pJ limit of the
specification and the 2.65 pJ budget of the architecture, section 5.3.

4. Split against the floors
===========================

The split of the energy-split deck is listed below in pJ, beside the floor and
budget of each part in the architecture, section 5.3.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - Part
     - Attempt 7
     - Floor
     - Budget
     - Above floor
   * - Bitlines and column mux
     - 0.85
     - 0.49
     - 0.52
     - 0.36
   * - Sense amplifiers
     - 0.17
     - 0.10
     - 0.12
     - 0.07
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
     - 0.28
     - 0.25
     - 0.28
     - 0.03
   * - Clock, precharge, window, selects, cycle logic
     - 0.78
     - 0.40
     - 0.45
     - 0.38
   * - Wordline kill and write extension
     - 0.22
     - 0.14
     - 0.16
     - 0.08
   * - Row decoder, row and dummy paths
     - 0.23
     - 0.22
     - 0.23
     - 0.01
   * - Four wordline-class drivers with their loads
     - 0.92
     - 0.58
     - 0.60
     - 0.34
   * - Replica column, dummy bitline, its precharge
     - 0.23
     - 0.12
     - 0.14
     - 0.11
   * - Total
     - 4.21
     - 2.42
     - 2.65
     - 1.79

The floors add to 2.42 pJ, above the 2.0 pJ limit, so the row is out of reach
in this architecture whatever the parts above their floors give back. The
bitlines saved 0.20 pJ against attempt 4 but stay 0.36 pJ above their floor,
because dV at code 1 stays near 290 mV at tt. The sense-enable buffers and
the drivers together sit 0.65 pJ above the driver floor, since the
sense-enable net and the skew stage each swing a row's wire and four buffer
inputs. The floors were not restated from a probe of this state.
