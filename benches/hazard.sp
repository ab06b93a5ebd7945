sense amplifier hazard near its own flip point
* ==============================================================================
* hazard.sp -- output latch at the amplifier's flip point
* ==============================================================================

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param dv     = 0       $ applied V(bl0) - V(blb0), set by the search
.param qstart = 0       $ dout_latch state before the read
.param cbl    = 19f     $ drawn column's bitline, for the pulse size
.param tdis   = 200p

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vground vss 0 0

* ------------------------------------------------------------------------------
* Slice
* ------------------------------------------------------------------------------

.include benches/sense_slice.inc

.ic v(xio.xout.qi)={qstart*vdd} v(xio.xout.qn)={(1-qstart)*vdd}

* ------------------------------------------------------------------------------
* Search and judgement
* ------------------------------------------------------------------------------

.save v(vdd) v(xio.r0) v(xio.r1) v(q) v(xio.xout.set_b) v(xio.xout.rst_b)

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
* unresolved 5 ns after sense-enable at ss_cold, so every judged read lasts
* 10 ns. A search step runs to 3 ns first and again to 10 ns only if the
* latch has not resolved by then. Both runs take the same time steps up to
* 3 ns, so the decision is that of the long run.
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
    tran 5p 3n
    let last   = length(v(xio.r0)) - 1
    let supply = v(vdd)[last]
    let out0   = v(xio.r0)[last]
    let out1   = v(xio.r1)[last]
    let settled = (out0 gt 0.8 * supply and out1 lt 0.2 * supply) or (out1 gt 0.8 * supply and out0 lt 0.2 * supply)
    if settled eq 0
      destroy all
      reset
      tran 5p 10n
    end
    let last   = length(v(xio.r0)) - 1
    let supply = v(vdd)[last]
    let out0   = v(xio.r0)[last]
    let out1   = v(xio.r1)[last]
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
    let side   = v(xio.r1)[last] gt v(xio.r0)[last]
    let both   = (v(xio.xout.set_b) lt half) and (v(xio.xout.rst_b) lt half)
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
