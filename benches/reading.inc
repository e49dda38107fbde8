* ---------------------------------------------------------------------------
* reading.inc : preset, settle and record each drive case
* ---------------------------------------------------------------------------
* Expects vectors levels, duties, carriers, envelopes and periods, one entry
* per case, and writes the files case<k> and meta<k> for the post script.
* C_AV is preset by shooting until the mean current into it over a window is
* under 1% of the mean square input current, so that slow averaging at low
* levels cannot pass for a settled reading.

set wr_singlescale
set wr_vecnames
let cav      = 70e-12
let shots    = 8

* ---------------------------------------------------------------- thermal voltage
* Vectors made after an analysis live in its plot, so every result is carried
* back to the const plot through a shell variable before the plot is destroyed.
option reltol=1e-3
op
set carry_vt = "$&@rsp[temp]"
set carry_v0 = "$&v(xdut.xcore.av)"
destroy all
let vt    = 8.617333e-5*($carry_vt + 273.15)
let vzero = $carry_v0

let k = 0
while k < length(levels)

  * ---------------------------------------------------------- case settings
  * ngspice refuses to index a vector of one element
  if length(levels) = 1
    let lev   = levels
    let dt    = duties
    let fcar  = carriers
    let fen   = envelopes
    let np    = periods
  else
    let lev   = levels[k]
    let dt    = duties[k]
    let fcar  = carriers[k]
    let fen   = envelopes[k]
    let np    = periods[k]
  end
  let tw    = np/fen
  let tmx   = 1/(40*fcar)
  let a     = vfs*exp(ln(10)*lev/20)/sqrt(dt)
  alterparam amp=$&a
  alterparam fc=$&fcar
  alterparam fenv=$&fen
  alterparam duty=$&dt
  option reltol=1e-4

  * ---------------------------------------------------------- shooting on C_AV
  let vp     = vzero
  let vold   = 0
  let gold   = 0
  let shot   = 0
  let bal    = 1
  while shot < shots
    alterparam vpre=$&vp
    reset
    save v(xdut.xcore.av) @q.xdut.xpair.xqp_0.qnpn13g2[ic] @q.xdut.xpair.xqp_1.qnpn13g2[ic] @q.xdut.xpair.xqp_2.qnpn13g2[ic] @q.xdut.xpair.xqp_3.qnpn13g2[ic] @q.xdut.xpair.xqn_0.qnpn13g2[ic] @q.xdut.xpair.xqn_1.qnpn13g2[ic] @q.xdut.xpair.xqn_2.qnpn13g2[ic] @q.xdut.xpair.xqn_3.qnpn13g2[ic]
    tran $&tmx $&tw 0 $&tmx
    let icp  = @q.xdut.xpair.xqp_0.qnpn13g2[ic]+@q.xdut.xpair.xqp_1.qnpn13g2[ic]+@q.xdut.xpair.xqp_2.qnpn13g2[ic]+@q.xdut.xpair.xqp_3.qnpn13g2[ic]
    let icn  = @q.xdut.xpair.xqn_0.qnpn13g2[ic]+@q.xdut.xpair.xqn_1.qnpn13g2[ic]+@q.xdut.xpair.xqn_2.qnpn13g2[ic]+@q.xdut.xpair.xqn_3.qnpn13g2[ic]
    let isqi = (icp-icn)*(icp-icn)/(2*(icp+icn))
    meas tran msq avg isqi from=0 to=$&tw
    meas tran va0 find v(xdut.xcore.av) at=0
    meas tran va1 find v(xdut.xcore.av) at=$&tw
    set carry_g = "$&va1"
    set carry_h = "$&va0"
    set carry_m = "$&msq"
    destroy all
    let g   = $carry_g - $carry_h
    let msq = $carry_m
    let bal = cav*g/tw/msq
    echo "shot $&shot of case $&k: preset $&vp V, balance $&bal"
    if abs(bal) < 0.01
      break
    end
    if shot = 0
      let i6 = msq - cav*g/tw
      if i6 < msq/50
        let i6 = msq/50
      end
      let vnew = vp + vt*ln(msq/i6)
    else
      let unow = exp((vp - vzero)/vt)
      let uold = exp((vold - vzero)/vt)
      let unew = unow - g*(unow - uold)/(g - gold)
      if unew < unow/20
        let unew = unow/20
      end
      let vnew = vzero + vt*ln(unew)
    end
    let vold = vp
    let gold = g
    let vp   = vnew
    let shot = shot + 1
  end
  if abs(bal) >= 0.01
    echo "case $&k did not balance after $&shots shots"
    quit 1
  end

  * ---------------------------------------------------------- recorded run, two windows
  let tend = 2*tw
  reset
  save v(xdut.xcore.av) i(vmo) @q.xdut.xpair.xqp_0.qnpn13g2[ic] @q.xdut.xpair.xqp_1.qnpn13g2[ic] @q.xdut.xpair.xqp_2.qnpn13g2[ic] @q.xdut.xpair.xqp_3.qnpn13g2[ic] @q.xdut.xpair.xqn_0.qnpn13g2[ic] @q.xdut.xpair.xqn_1.qnpn13g2[ic] @q.xdut.xpair.xqn_2.qnpn13g2[ic] @q.xdut.xpair.xqn_3.qnpn13g2[ic]
  tran $&tmx $&tend 0 $&tmx
  let icp  = @q.xdut.xpair.xqp_0.qnpn13g2[ic]+@q.xdut.xpair.xqp_1.qnpn13g2[ic]+@q.xdut.xpair.xqp_2.qnpn13g2[ic]+@q.xdut.xpair.xqp_3.qnpn13g2[ic]
  let icn  = @q.xdut.xpair.xqn_0.qnpn13g2[ic]+@q.xdut.xpair.xqn_1.qnpn13g2[ic]+@q.xdut.xpair.xqn_2.qnpn13g2[ic]+@q.xdut.xpair.xqn_3.qnpn13g2[ic]
  let iin  = (icp-icn)/2
  let ib   = (icp+icn)/2
  let iout = i(vmo)
  let vav  = v(xdut.xcore.av)
  wrdata case$&k iout iin ib vav
  echo "$&lev $&dt $&fcar $&fen $&np $&vt $&cav $&shot $&bal" > meta$&k
  destroy all
  let k = k + 1
end
