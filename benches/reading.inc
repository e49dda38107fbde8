* ---------------------------------------------------------------------------
* reading.inc : preset, settle and record each drive case
* ---------------------------------------------------------------------------
* Expects vectors below (dB below full scale), duties, carriers, envelopes and periods, one entry
* per case, and writes the files case<k> and meta<k> for the post script.
* C_AV is preset by shooting until the mean current into it over a window is
* under 1% of the averager's own current, so that slow averaging at low levels
* cannot pass for a settled reading.

set wr_singlescale
set wr_vecnames
let cav      = 70e-12
let shots    = 12

* ---------------------------------------------------------------- first preset
* A mid-range C_AV voltage that follows V_BE with temperature. The operating
* point of the whole chain is only solved with C_AV held, and it fails to
* converge when the held voltage is far from the diode's own, so every run is
* a transient from a preset near it.
let tc    = $temp
let vzero = 0.62 - 1.7e-3*(tc - 27)
let ibn   = 100e-6

let k = 0
while k < length(below)

  * ---------------------------------------------------------- case settings
  * ngspice refuses to index a vector of one element. Levels are given as
  * positive dB below full scale because compose reads '0 -6' as 0-6.
  if length(below) = 1
    let lev   = -below
    let dt    = duties
    let fcar  = carriers
    let fen   = envelopes
    let np    = periods
  else
    let lev   = -below[$&k]
    let dt    = duties[$&k]
    let fcar  = carriers[$&k]
    let fen   = envelopes[$&k]
    let np    = periods[$&k]
  end
  let tw    = np/fen
  let tmx   = 1/(40*fcar)
  * a duty of zero asks for zero input
  if dt > 0
    let a   = vfs*exp(ln(10)*lev/20)/sqrt(dt)
  else
    let a   = 0
    let dt  = 1
  end
  alterparam amp=$&a
  alterparam fc=$&fcar
  alterparam fenv=$&fen
  alterparam duty=$&dt
  option reltol=1e-4

  * ---------------------------------------------------------- shooting on C_AV
  * Newton in the log domain. The diode current is estimated from the mean
  * output as I_OUT^2/I_B, and the drift of C_AV over the last of three
  * windows gives the mean current into it, so the first step goes to
  * vp + V_T ln(1 + balance). The first window lets the input network start,
  * and the last two are the ones the reading compares.
  let vp     = vzero
  let vold   = vzero
  let bold   = 0
  let shot   = 0
  let bal    = 1
  let tend   = 3*tw
  let tmid   = 2*tw
  * a measure exactly at the last point can miss it
  let tlast  = tend - tmx/10
  while shot < shots
    alterparam vpre=$&vp
    reset
    save v(xdut.xcore.av) i(vmo) @q.xdut.xpair.xqp_0.qnpn13g2[ic] @q.xdut.xpair.xqp_1.qnpn13g2[ic] @q.xdut.xpair.xqp_2.qnpn13g2[ic] @q.xdut.xpair.xqp_3.qnpn13g2[ic] @q.xdut.xpair.xqn_0.qnpn13g2[ic] @q.xdut.xpair.xqn_1.qnpn13g2[ic] @q.xdut.xpair.xqn_2.qnpn13g2[ic] @q.xdut.xpair.xqn_3.qnpn13g2[ic]
    tran $&tmx $&tend 0 $&tmx
    meas tran iom avg i(vmo) from=$&tmid to=$&tlast
    meas tran va0 find v(xdut.xcore.av) at=$&tmid
    meas tran va1 find v(xdut.xcore.av) at=$&tlast
    set carry_vt = "$&@rsp[temp]"
    let balt = cav*(va1 - va0)/tw/(iom*iom/ibn)
    set carry_b = "$&balt"
    set carry_g = "$&va1"
    set carry_h = "$&va0"
    if abs(balt) < 0.01
      * ------------------------------------------------------ record this run
      let icp  = @q.xdut.xpair.xqp_0.qnpn13g2[ic]+@q.xdut.xpair.xqp_1.qnpn13g2[ic]+@q.xdut.xpair.xqp_2.qnpn13g2[ic]+@q.xdut.xpair.xqp_3.qnpn13g2[ic]
      let icn  = @q.xdut.xpair.xqn_0.qnpn13g2[ic]+@q.xdut.xpair.xqn_1.qnpn13g2[ic]+@q.xdut.xpair.xqn_2.qnpn13g2[ic]+@q.xdut.xpair.xqn_3.qnpn13g2[ic]
      let iin  = (icp-icn)/2
      let ib   = (icp+icn)/2
      let iout = i(vmo)
      let vav  = v(xdut.xcore.av)
      wrdata case$&k iout iin ib vav
    end
    destroy all
    let vt  = 8.617333e-5*($carry_vt + 273.15)
    let bal = $carry_b
    echo "shot $&shot of case $&k: preset $&vp V, balance $&bal"
    if abs(bal) < 0.01
      echo "$&lev $&dt $&fcar $&fen $&np $&vt $&cav $&shot $&bal" > meta$&k
      break
    end
    * The first window relaxes C_AV toward its target, so at high levels the
    * drift understates the error. After the first step a secant on the
    * balance takes over, held to 3 V_T a step.
    let step = 1 + bal
    if step < 0.01
      let step = 0.01
    end
    if step > 100
      let step = 100
    end
    let vnew = vp + vt*ln(step)
    if shot > 0
      if abs(bal - bold) > 1e-6
        let vnew = vp - bal*(vp - vold)/(bal - bold)
      end
    end
    if vnew > vp + 3*vt
      let vnew = vp + 3*vt
    end
    if vnew < vp - 3*vt
      let vnew = vp - 3*vt
    end
    let vold = vp
    let bold = bal
    let vp   = vnew
    let shot = shot + 1
  end
  if abs(bal) >= 0.01
    echo "case $&k did not balance after $&shots shots"
    quit 1
  end
  let k = k + 1
end
