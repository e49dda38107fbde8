* ---------------------------------------------------------------------------
* preset.inc : walk the C_AV preset from vnow to vtarget
* ---------------------------------------------------------------------------
* Each step is an operating point with C_AV held by .ic, started from the
* hints of the last step that held. Steps of 12 mV converge from those hints
* at every corner, and each step that holds doubles the next, up to 24 mV.
* A 48 mV step from 0.636 to 0.684 V at slow_cold fell back to a transient
* operating point in the stress bench, which the sign-off notes.
* A walk that starts at the rest of a negative pedestal (below 0.2 V) may
* double up to 0.4 V, because at fast_hot a held operating point below
* about 0.5 V needs gmin and source stepping on such dies, 35 to 50 s each
* however short the step. ngspice drops the .ic when it falls back to a
* transient operating point, so a step whose C_AV does not start at its
* preset leaves the hints alone and is tried again at half the size, which
* then bounds the steps that follow. The tenth failure ends the run, which
* allows the halvings from 0.4 V to 12 mV on top of the four below. At
* least one step is taken, so that new parameters get hints too.

let walkgood  = vnow
let walksize  = 0.012
let walkmax   = 0.024
if vnow < 0.2
  let walkmax = 0.4
end
let walkfails = 0
let walkdone  = 0
while walkdone = 0
  let vwalk = vtarget
  if vtarget > walkgood + walksize
    let vwalk = walkgood + walksize
  end
  if vtarget < walkgood - walksize
    let vwalk = walkgood - walksize
  end
  alterparam vpre=$&vwalk
  reset
  .include benches/hints_save.inc
  if $?drawn_hints
    .include benches/hints_drawn_save.inc
  end
  tran 1p 2p
  let vstart = v(xdut.xcore.av)[0]
  if abs(vstart - vwalk) < 1e-4
    let hintpoint = 0
    .include benches/hints_take.inc
    if $?drawn_hints
      .include benches/hints_drawn_take.inc
    end
  end
  set carry_start = "$&vstart"
  destroy all
  if abs($carry_start - vwalk) < 1e-4
    let walkgood = vwalk
    if vwalk = vtarget
      let walkdone = 1
    end
    let walksize = 2*walksize
    if walksize > walkmax
      let walksize = walkmax
    end
  else
    let walkfails = walkfails + 1
    echo "preset of $&vwalk V lost: C_AV started at $carry_start V"
    if walkfails > 9
      quit 1
    end
    let walksize = walksize/2
    let walkmax  = walksize
  end
end
let vnow = vtarget
