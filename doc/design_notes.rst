.. ==============================================================================
.. design_notes.rst -- design failures met, with cause and fix
.. ==============================================================================

=====================
poise_sram design notes
=====================

1. Circuit failures
===================

Each failure below was seen in a simulation of the macro at typical (tt,
1.8 V, 27 C) unless another corner is named.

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
130 mV at sense-enable). The amplifier's inner nodes sit behind the read mux
and the pass gate and carry about 10 fF of latch, so they lag the bitline by
about 40 ps. At sense-enable they held only 20 mV and the latch resolved on its
own imbalance and on coupling. The pass gates were widened from 1.0 to 1.5 um,
the read mux from 0.84 to 2.0 um, and the window was lengthened by moving trim
code 1 from ten conducting replica cells to six. dV at the amplifier's input is
now 450 to 570 mV at typical in the short debugging run, which costs read
energy (section 2).

1.4 Write extension far too long
--------------------------------

A delay chain of long-channel inverters (L = 0.5 um) stretched the write
wordline by 1.1 ns at typical, which would overrun the 5 ns cycle at the slow
corner. The chain is now five minimum inverters, about 450 ps at typical.

1.5 Load rows drew read current every cycle
-------------------------------------------

The dummy row and the bitcells that pad the row clock had their bitlines tied
to vdd, so each turned-on cell drew its read current for the whole pulse. Their
bitlines are now left open.

2. Misses still open
====================

Read energy at typical is far above the 2.0 pJ limit. The bitlines swing well
past the differential that is sensed, because the wordline falls one kill gate
and one driver after sense-enable while the amplifier's inner nodes still lag.
The registers, the wide kill gate and the precharge driver add to it. The
figure and its run are on the pending list.
