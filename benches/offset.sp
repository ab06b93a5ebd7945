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
.include cells/se_buffer.spice

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param dv   = 0         $ applied V(bl0) - V(blb0), set by the search
.param cbl  = 19f       $ drawn column's bitline, for the pulse size
.param tdis = 200p

* fixed 5 ps output grid, read by index in the search
.option interp

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vground vss 0 0

* ------------------------------------------------------------------------------
* Slice
* ------------------------------------------------------------------------------

.include benches/sense_slice.inc

* q starts low, not at the latch's balance point
.ic v(xio.xout.qi)=0 v(xio.xout.qn)={vdd}

* ------------------------------------------------------------------------------
* Offset search
* ------------------------------------------------------------------------------

.save v(vdd) v(xio.r0) v(xio.r1) v(sbl) v(sblb)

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

* Each step runs to 3 ns first and again to 6 ns only if the latch has not
* resolved by then. Both runs take the same time steps up to 3 ns, so the
* decision is that of the long run. The long run goes on 5 ns past se because
* a latch left within microvolts of its flip regenerates slowly at ss_cold
* (about 0.4 ns a decade).
repeat 10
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
    tran 5p 6n
  end

  * decision at the end, input before se
  * The input is read at the amplifier pins, behind the column mux, since the
  * mux and the amplifier's inner nodes take part of the applied charge.
  let last   = length(v(xio.r0)) - 1
  let supply = v(vdd)[last]
  let out0   = v(xio.r0)[last]
  let out1   = v(xio.r1)[last]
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
