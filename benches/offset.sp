sense amplifier input offset
* ==============================================================================
* offset.sp -- sense amplifier input offset by bisection
* ==============================================================================

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param dv    = 0        $ applied V(bl) - V(blb), set by the search
.param cbl   = 15f
.param rmux  = 2k
.param tdis  = 200p

* fixed 5 ps output grid, read by index in the search
.option interp

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vground vss 0 0

* ------------------------------------------------------------------------------
* Bitlines
* ------------------------------------------------------------------------------

* Precharge uses ideal switches so that no bench device adds its own mismatch.
vpre pre 0 pwl(0 {vdd} 0.30n {vdd} 0.32n 0)
spre_bl  vdd  blc  pre 0 precharge
spre_blb vdd  blbc pre 0 precharge
seq      blc  blbc pre 0 precharge
.model precharge sw vt={vdd/2} vh=0.1 ron=100 roff=1e12

cbl  blc  vss {cbl}
cblb blbc vss {cbl}

* discharge of the lower side
ibl  blc  vss pulse(0 {cbl*max(-dv, 0)/tdis} 0.40n 20p 20p {tdis-20p} 10n)
iblb blbc vss pulse(0 {cbl*max(dv, 0)/tdis}  0.40n 20p 20p {tdis-20p} 10n)

* read mux
rbl  blc  bl  {rmux}
rblb blbc blb {rmux}

* ------------------------------------------------------------------------------
* Sense enable
* ------------------------------------------------------------------------------

vse se_in vss pulse(0 {vdd} 0.80n 100p 100p 10n 20n)
xse1 se_in se_b vdd vss se_inverter_1
xse2 se_b  se   vdd vss se_inverter_2

.subckt se_inverter_1 in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ predriver, fanout near 3
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18 $ predriver, fanout near 3
.ends se_inverter_1

.subckt se_inverter_2 in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18 $ about 50 ps edge into one amplifier
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78 $ about 50 ps edge into one amplifier
.ends se_inverter_2

* ------------------------------------------------------------------------------
* Sense amplifier
* ------------------------------------------------------------------------------

x1 bl blb se r0 r1 vdd vss sense_amp
cr0 r0 vss 2f
cr1 r1 vss 2f

* ------------------------------------------------------------------------------
* Offset search
* ------------------------------------------------------------------------------

.control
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
  * The input is read at the amplifier pins, since its inner nodes take part
  * of the applied charge.
  let last   = length(v(r0)) - 1
  let supply = v(vdd)[last]
  let out0   = v(r0)[last]
  let out1   = v(r1)[last]
  let input  = v(bl)[floor(tsample / tstep + 0.5)] - v(blb)[floor(tsample / tstep + 0.5)]

  if out0 > 0.8 * supply & out1 < 0.2 * supply
    let low       = middle
    let low_input = input
    let low_moved = 1
  else
    if out1 > 0.8 * supply & out0 < 0.2 * supply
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
if low_moved eq 0 | high_moved eq 0
  echo "Error: offset outside the searched range"
  quit 1
end

* midway between the last two decisions
let offset = 1000 * (low_input + high_input) / 2
echo "offset_mv = $&offset"
quit 0
.endc

.end
