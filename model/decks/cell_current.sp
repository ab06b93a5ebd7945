poise_sram bitcell read current
* ==============================================================================
* cell_current.sp -- bitcell read current against bitline and wordline
* ==============================================================================
* The cell holds 0 on its bitline side. The bitline sweep runs inside the
* wordline sweep.

Xcell bl blb wl vdd 0 bitcell

vdd  vdd 0 {vdd}
vwl  wl  0 {vdd}
vblb blb 0 {vdd}
vbl  bl  0 {vdd}

.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}
.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let line_step = supply / 72
let gate_step = supply / 36
dc vbl 0 $&supply $&line_step vwl 0 $&supply $&gate_step
let current = -i(vbl)
wrdata cell_current.data v(wl) v(bl) current
.endc

.end
