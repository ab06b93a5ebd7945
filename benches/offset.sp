sense amplifier input offset
* ==============================================================================
* offset.sp -- sense amplifier input offset by bisection
* ==============================================================================

* Leaves that a configuration lists are supplied by it. The timing-core
* configuration lists the drawn cells only, so the neighbours come from here.
.include cells/precharge.spice
.include cells/col_mux.spice
.include cells/write_driver.spice
.include cells/dout_latch.spice

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param dv   = 0         $ applied V(bl0) - V(blb0), set by the search
.param cbl  = 15f       $ sixteen cells and bitline wire of one column
.param tdis = 200p

* fixed 5 ps output grid, read by index in the search
.option interp

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vground vss 0 0

* ------------------------------------------------------------------------------
* Bench drivers
* ------------------------------------------------------------------------------

.subckt bench_inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ fanout near 3
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18 $ fanout near 3
.ends bench_inverter

.subckt bench_driver in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18 $ about 50 ps edge into one slice
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78 $ about 50 ps edge into one slice
.ends bench_driver

* static selects and levels
vhigh high_src vss {vdd}
vlow  low_src  vss 0
xtie_rsel0 high_src rsel_b0 vdd vss bench_inverter
xtie_rsel1 low_src  rsel_b1 vdd vss bench_inverter
xtie_rsel2 low_src  rsel_b2 vdd vss bench_inverter
xtie_rsel3 low_src  rsel_b3 vdd vss bench_inverter
xtie_wsel0 high_src wsel0   vdd vss bench_inverter
xtie_wsel1 high_src wsel1   vdd vss bench_inverter
xtie_wsel2 high_src wsel2   vdd vss bench_inverter
xtie_wsel3 high_src wsel3   vdd vss bench_inverter
xtie_we    high_src we_en   vdd vss bench_inverter
xtie_d     high_src d       vdd vss bench_inverter
xtie_rd    low_src  rd      vdd vss bench_inverter

* precharge ends at 0.3 ns
vpre pre_src vss pwl(0 0 0.30n 0 0.32n {vdd})
xpre1 pre_src pre_n vdd vss bench_inverter
xpre2 pre_n   pre_b vdd vss bench_driver

* sense-enable at 0.8 ns
vse se_src vss pulse(0 {vdd} 0.80n 100p 100p 10n 20n)
xse1 se_src se_n vdd vss bench_inverter
xse2 se_n   se   vdd vss bench_driver

* ------------------------------------------------------------------------------
* Columns
* ------------------------------------------------------------------------------

xpre_col0 bl0 blb0 pre_b vdd precharge
xpre_col1 bl1 blb1 pre_b vdd precharge
xpre_col2 bl2 blb2 pre_b vdd precharge
xpre_col3 bl3 blb3 pre_b vdd precharge
cbl0  bl0  vss {cbl}
cblb0 blb0 vss {cbl}
cbl1  bl1  vss {cbl}
cblb1 blb1 vss {cbl}
cbl2  bl2  vss {cbl}
cblb2 blb2 vss {cbl}
cbl3  bl3  vss {cbl}
cblb3 blb3 vss {cbl}

* read current of the lower side
ibl  bl0  vss pulse(0 {cbl*max(-dv, 0)/tdis} 0.40n 20p 20p {tdis-20p} 10n)
iblb blb0 vss pulse(0 {cbl*max(dv, 0)/tdis}  0.40n 20p 20p {tdis-20p} 10n)

* ------------------------------------------------------------------------------
* Periphery of one slice
* ------------------------------------------------------------------------------

xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3
+ rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ sbl sblb wd wdb vdd vss col_mux
xwrite d we_en wd wdb vdd vss write_driver
xsense sbl sblb se r0 r1 vdd vss sense_amp
xout r0 r1 rd q vdd vss dout_latch

cwd   wd   vss 2.0f
cwdb  wdb  vss 2.0f
csbl  sbl  vss 2.0f
csblb sblb vss 2.0f
cq    q    vss 10f

* q starts low, not at the latch's balance point
.ic v(xout.qi)=0 v(xout.qn)={vdd}

* ------------------------------------------------------------------------------
* Offset search
* ------------------------------------------------------------------------------

.save v(vdd) v(r0) v(r1) v(sbl) v(sblb)

.control
set num_threads=1
let low        = -0.12
let high       = 0.121
let low_input  = 0
let high_input = 0
let low_moved  = 0
let high_moved = 0
let failed     = 0
let step       = 0
let tstep      = 5p
let tsample    = 0.78n

* The run goes on 5 ns past se because a latch left within microvolts of its
* flip regenerates slowly at ss_cold (about 0.4 ns a decade).
repeat 10
  let middle = (low + high) / 2
  alterparam dv = $&middle
  reset
  tran 5p 6n

  * decision at the end, input before se
  * The input is read at the amplifier pins, behind the column mux, since the
  * mux and the amplifier's inner nodes take part of the applied charge.
  let last   = length(v(r0)) - 1
  let supply = v(vdd)[last]
  let out0   = v(r0)[last]
  let out1   = v(r1)[last]
  let input  = v(sbl)[floor(tsample / tstep + 0.5)] - v(sblb)[floor(tsample / tstep + 0.5)]

  if out0 gt 0.8 * supply and out1 lt 0.2 * supply
    let low       = middle
    let low_input = input
    let low_moved = 1
  else
    if out1 gt 0.8 * supply and out0 lt 0.2 * supply
      let high       = middle
      let high_input = input
      let high_moved = 1
    else
      let failed = 1
    end
  end

  let step = step + 1
  if failed
    echo "Error: sense amplifier unresolved at step $&step (r0 $&out0 V, r1 $&out1 V)"
    quit 1
  end
  destroy all
end

* flip inside the searched range
if low_moved eq 0 or high_moved eq 0
  echo "Error: offset outside the searched range"
  quit 1
end

* midway between the last two decisions
let offset = 1000 * (low_input + high_input) / 2
echo "offset_mv = $&offset"
quit 0
.endc

.end
