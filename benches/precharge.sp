precharge restore of one column pair
* ==============================================================================
* precharge.sp -- bitline pair restore after a write
* ==============================================================================

.include macro/column.sp

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vground vss 0 0

* ------------------------------------------------------------------------------
* Precharge drive
* ------------------------------------------------------------------------------

.subckt bench_inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ fanout near 3
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18 $ fanout near 3
.ends bench_inverter

* The line drives seventeen columns in the macro, so the driver sees the
* other sixteen precharge gates and the line's wire as well.
vpre pre_src vss pwl(0 {vdd} 0.20n {vdd} 0.25n 0)
xpre1 pre_src pre_n vdd vss bench_inverter
xpre2 pre_n vss vss vdd vdd pre_b sky130_fd_sc_hd__inv_4
cpre  pre_b   vss   25f

* ------------------------------------------------------------------------------
* Column, every wordline off
* ------------------------------------------------------------------------------

vwl wl_off vss 0
xcolumn bl blb wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off pre_b vdd vss column

* A write has left bl at 0.9 V and blb at the supply.
.ic v(bl)=0.9 v(blb)={vdd}

* ------------------------------------------------------------------------------
* Restore time
* ------------------------------------------------------------------------------

.save v(vdd) v(pre_b) v(bl) v(blb)

.control
set num_threads=1
tran 5p 3n

let supply = v(vdd)[0]
let half   = supply / 2
meas tran start when v(pre_b)=$&half fall=1

* last time either line is under 98 % of the supply or the pair is split
let split  = abs(v(bl) - v(blb))
let lower  = (v(bl) + v(blb)) / 2 - split / 2
let open   = (lower lt 0.98 * supply) or (split gt 0.01)
let last   = length(open) - 1
if open[last] ne 0
  echo "Error: the pair is not restored by the end of the run"
  quit 1
end
let restore = 1e9 * (vecmax(time * open) - start)
echo "restore_ns = $&restore"
quit 0
.endc

.end
