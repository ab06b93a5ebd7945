sense amplifier hazard near its own flip point
* ==============================================================================
* hazard.sp -- output latch at the amplifier's flip point
* ==============================================================================

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param dv     = 0       $ applied V(bl0) - V(blb0), set by the search
.param qstart = 0       $ dout_latch state before the read
.param cbl    = 15f     $ sixteen cells and bitline wire of one column
.param tdis   = 200p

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

.ic v(xout.qi)={qstart*vdd} v(xout.qn)={(1-qstart)*vdd}

* ------------------------------------------------------------------------------
* Search and judgement
* ------------------------------------------------------------------------------

.save v(vdd) v(r0) v(r1) v(q) v(xout.set_b) v(xout.rst_b)

.control
set num_threads=1

* reads either side of the flip point
let offsets = vector(8)
let offsets[0] = 1e-3
let offsets[1] = 100e-6
let offsets[2] = 10e-6
let offsets[3] = 1e-6
let offsets[4] = -1e-6
let offsets[5] = -10e-6
let offsets[6] = -100e-6
let offsets[7] = -1e-3

* Within a few microvolts of its flip the drawn amplifier was still
* unresolved 5 ns after sense-enable at ss_cold, so every run lasts 10 ns.
let flips  = vector(2)
let errors = 0
let state  = 0

* The stored q moves the flip point by a few microvolts through the latch's
* load on r0 and r1, so each starting state gets its own search.
repeat 2
  alterparam qstart = $&state

  * flip point by bisection to under 1 uV
  let low       = -0.1
  let high      = 0.1
  let low_seen  = 0
  let high_seen = 0
  let failed    = 0
  let step      = 0
  repeat 24
    if high - low lt 1e-6
      break
    end
    let middle = (low + high) / 2
    alterparam dv = $&middle
    reset
    tran 5p 10n
    let last   = length(v(r0)) - 1
    let supply = v(vdd)[last]
    let out0   = v(r0)[last]
    let out1   = v(r1)[last]
    if out1 gt 0.8 * supply and out0 lt 0.2 * supply
      let high      = middle
      let high_seen = 1
    else
      if out0 gt 0.8 * supply and out1 lt 0.2 * supply
        let low      = middle
        let low_seen = 1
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
  if low_seen eq 0 or high_seen eq 0 or high - low gt 1e-6
    echo "Error: flip point not bracketed to 1 uV (low $&low V, high $&high V)"
    quit 1
  end
  let flip = (low + high) / 2
  let flips[state] = flip

  * judged reads, q must follow the side and set and reset never overlap
  let index = 0
  repeat 8
    let delta = offsets[index]
    let input = flip + delta
    let want  = delta gt 0
    alterparam dv = $&input
    reset
    tran 5p 10n
    let last   = length(v(q)) - 1
    let half   = v(vdd)[last] / 2
    let got    = v(q)[last] gt half
    let side   = v(r1)[last] gt v(r0)[last]
    let both   = (v(xout.set_b) lt half) and (v(xout.rst_b) lt half)
    let double = vecmax(both)
    let delta_uv = 1e6 * delta
    echo "q from $&state, flip $&delta_uv uV: amplifier $&side, q $&got, wanted $&want, set and reset together $&double"
    if got ne want
      let errors = errors + 1
    end
    if double gt 0
      let errors = errors + 1
    end
    let index = index + 1
    destroy all
  end
  let state = state + 1
end

let flip_q0_mv = 1000 * flips[0]
let flip_q1_mv = 1000 * flips[1]
echo "flip_q0_mv = $&flip_q0_mv"
echo "flip_q1_mv = $&flip_q1_mv"
echo "errors = $&errors"
quit 0
.endc

.end
