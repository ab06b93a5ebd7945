* ==============================================================================
* wordline.sp -- wordline driver and its wire across four slices
* ==============================================================================
* Every row, the dummy wordline and sense-enable use this driver and wire,
* so each rises alike. A drawn bitcell carries its own piece of wordline
* (about 0.84 fF in its extraction), so cseg adds only what no cell carries:
* nothing on a row, and an estimate of the wire on sense-enable and the skew
* stage, where buffers stand in for the cells.

.subckt wordline in en wl0 wl1 wl2 wl3 vdd vss cseg=0

Xdriver in en wl0 vdd vss wl_driver

* four cells a slice, metal 1 strapped to poly
Cwl0 wl0 vss {cseg + 1e-18}
Rwl0 wl0 wl1 20
Cwl1 wl1 vss {cseg + 1e-18}
Rwl1 wl1 wl2 20
Cwl2 wl2 vss {cseg + 1e-18}
Rwl2 wl2 wl3 20
Cwl3 wl3 vss {cseg + 1e-18}

.ends wordline
