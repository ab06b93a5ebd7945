* ==============================================================================
* wordline.sp -- wordline driver and its wire across four slices
* ==============================================================================
* Every row, the dummy wordline and sense-enable use this driver and wire,
* so each rises alike.

.subckt wordline in en wl0 wl1 wl2 wl3 vdd vss

Xdriver in en wl0 vdd vss wl_driver

* four cells a slice, poly strapped to metal 1
Cwl0 wl0 vss 1.3f
Rwl0 wl0 wl1 20
Cwl1 wl1 vss 1.3f
Rwl1 wl1 wl2 20
Cwl2 wl2 vss 1.3f
Rwl2 wl2 wl3 20
Cwl3 wl3 vss 1.3f

.ends wordline
