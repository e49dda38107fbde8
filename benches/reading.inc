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
let cav      = 60e-12
let shots    = 20

* ---------------------------------------------------------------- first presets
* Q6 carries the pedestal at zero input and the mean square on top of it,
* so each case starts from V_T ln(1 + I_MS/I_Q6) above the zero-input
* operating point, with I_MS from the typical corner's full scale. Where Q6
* is off at zero input the pedestal is negative, C_AV has run down, and the
* case starts from there.
let tc    = $temp
let vtz   = 8.617333e-5*(tc + 273.15)
let ibn   = 100e-6
let gcal  = 1
let gduty = 0
let gcar  = 0
let genv  = 0

.include benches/start.inc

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
  * Thirty points a carrier period take about a quarter off a shot against forty,
  * and moved the chain's -6 dB error at tt by -0.008 dB. Twenty moved it
  * by -0.035 dB.
  let tw    = np/fen
  let tmx   = 1/(30*fcar)
  * a duty of zero asks for zero input
  let vfirst = vfree
  let driven = 0
  if dt > 0
    let driven = 1
    let a      = vfs*exp(ln(10)*lev/20)/sqrt(dt)
    let ims    = 0.75*0.75*ibn/2*exp(ln(10)*lev/10)
    * Only a die outside the trim range rests below 0.2 V (0.06 to 0.10 V
    * at tt, against 0.33 to 0.40 V where the keep-alive alone turns Q6
    * off). Its pedestal is negative by more than Q6's current shows, part
    * or all of the mean square goes to make it up, and the estimate would
    * start the case far above its equilibrium, so it starts from the rest.
    * After a recorded case of the same waveform, the estimate is scaled by
    * the mean square that its equilibrium implied against its own estimate,
    * which takes in the die's I_B, gain and pair compression. A gated
    * carrier settles lower than a sine of equal RMS, so the scale is not
    * carried from one waveform to another.
    let scale = 1
    if dt = gduty
      if fcar = gcar
        if fen = genv
          let scale = gcal
        end
      end
    end
    if vfree >= 0.2
      let qstart = qfree
      if qstart < 1e-15
        let qstart = 1e-15
      end
      let vfirst = vfree + vtz*ln(1 + scale*ims/qstart)
    end
  else
    let a  = 0
    let dt = 1
  end
  alterparam amp=$&a
  alterparam fc=$&fcar
  alterparam fenv=$&fen
  alterparam duty=$&dt
  option reltol=1e-4

  * ---------------------------------------------------------- shooting on C_AV
  * Newton in the log domain. The drift of C_AV over the last of three
  * windows gives the mean current into it, so the equilibrium lies near
  * V_end + V_T ln(1 + drift current / I_Q6), where V_end is C_AV's voltage
  * at the end of the run. At high levels C_AV relaxes within the run, and
  * the step from V_end rather than from the preset takes that in. The
  * balance is the drift current against the diode current estimated from
  * the output as I_OUT^2/I_B. A run is recorded once the balance is under
  * 1% and the preset is within 0.2% of the diode current that the step
  * estimates. The first window lets the input network start, and the last
  * two are the ones the reading compares. The first shot of a case only
  * finds the way and is never recorded, so it runs two windows.
  let vp     = vfirst
  let have_below = 0
  let have_above = 0
  let below_eq   = 0
  let above_eq   = 0
  let f_below    = 0
  let f_above    = 0
  let side       = 0
  let vold       = 0
  let bold       = 0
  let shot   = 0
  let bal    = 1
  let miss   = 1
  while shot < shots
    let tend   = 3*tw
    if shot = 0
      let tend = 2*tw
    end
    let tmid   = tend - tw
    * a measure exactly at the last point can miss it
    let tlast  = tend - tmx/10
    let vtarget = vp
    .include benches/preset.inc
    reset
    .include benches/record_save.inc
    tran $&tmx $&tend 0 $&tmx
    meas tran iom avg i(vmo) from=$&tmid to=$&tlast
    meas tran va0 find v(xdut.xcore.av) at=$&tmid
    meas tran va1 find v(xdut.xcore.av) at=$&tlast
    let vheld = v(xdut.xcore.av)[0]
    * Under one LSB of diode current the rooter's keep-alive sets I_OUT, so
    * the balance is taken against one LSB there.
    let idiode = iom*iom/ibn
    if idiode < 125e-9
      let idiode = 125e-9
    end
    let balt  = cav*(va1 - va0)/tw/idiode
    * The step takes Q6's own current at the end of the run, sixteen times
    * one unit. Where Q6 carries under one LSB and C_AV falls, C_AV follows
    * Q5 out of saturation rather than the diode, so the step is taken
    * against one LSB, like the balance, and the balance alone settles the
    * preset.
    let q6     = @q.xdut.xcore.xav.xq6_0.qnpn13g2[ic]
    let q6end  = 16*q6[length(q6) - 1]
    if q6end < 125e-9
      if balt < 0
        let q6end = 125e-9
      end
    end
    if q6end < 1e-12
      let q6end = 1e-12
    end
    * C_AV rising at more than twenty times the diode current is far below
    * its equilibrium, typically after a start at the rest of a negative
    * pedestal, and the step may then reach 16 V_T. Q6's current is floored
    * at 1 pA there, so the step stays short of the diode law's. A die far
    * outside the trim range rises at 5 to 12 times after its start kick
    * and settles just above its rest, so it keeps the short steps.
    let ratiomax = 100
    if balt > 20
      let ratiomax = exp(16)
    end
    let ratio = 1 + cav*(va1 - va0)/tw/q6end
    if ratio < 0.01
      let ratio = 0.01
    end
    if ratio > ratiomax
      let ratio = ratiomax
    end
    let vnext = va1 + vtz*ln(ratio)
    let missed = abs(vnext - vp)/vtz
    if q6end < 125e-9
      let missed = 0
    end
    set carry_held = "$&vheld"
    set carry_b    = "$&balt"
    set carry_next = "$&vnext"
    set carry_miss = "$&missed"
    if abs(balt) < 0.01
      if missed < 0.002
        if shot > 0
          * ------------------------------------------------ record this run
          .include benches/record.inc
        end
      end
    end
    destroy all
    if abs($carry_held - vp) > 1e-4
      echo "preset of $&vp V lost: C_AV started at $carry_held V"
      quit 1
    end
    let bal  = $carry_b
    let miss = $carry_miss
    echo "shot $&shot of case $&k: preset $&vp V, balance $&bal, equilibrium estimate $carry_next V"
    if abs(bal) < 0.01
      if miss < 0.002
        if shot > 0
          echo "$&lev $&dt $&fcar $&fen $&np $&vtz $&cav $&shot $&bal" > meta$&k
          break
        end
      end
    end

    * ------------------------------------------------------ next preset
    * Held to 3 V_T a step, or 16 V_T while C_AV rises at more than twenty
    * times the diode current. The sign of each balance also bounds the
    * equilibrium from one side. Near zero current, where Q6 is off, the
    * step can leave those bounds, and false position on the balance between
    * them (Illinois) takes over.
    let vnext = $carry_next
    let fnow  = bal
    if fnow > 0
      if side = 1
        let f_above = f_above/2
      end
      let below_eq   = vp
      let f_below    = fnow
      let have_below = 1
      let side       = 1
    else
      if side = -1
        let f_below = f_below/2
      end
      let above_eq   = vp
      let f_above    = fnow
      let have_above = 1
      let side       = -1
    end
    * Where C_AV still creeps after two shots, a secant on the balance
    * of the last two presets takes over until the bounds close. The
    * balance is relative to the diode current, which shrinks with the
    * preset, so a secant that moves against the balance's sign is dropped.
    * The secant is only taken where it steps further than the log-domain
    * estimate, which is the better one once Q6 conducts: far below the
    * equilibrium the balance is no straight line in the preset, and the
    * secant then crept up in steps of a few millivolts.
    if shot > 1
      if have_below + have_above < 2
        if abs(bal - bold) > 1e-6
          let vsecant = vp - bal*(vp - vold)/(bal - bold)
          if (vsecant - vp)*bal > 0
            if abs(vsecant - vp) > abs(vnext - vp)
              let vnext = vsecant
            end
          end
        end
      end
    end
    * A balanced run has found its own equilibrium, and only the preset
    * still misses it. Its estimate is taken as it is, and the bounds are
    * cleared, because a kick at the start of a run can leave them on the
    * wrong side of that equilibrium and stall false position.
    if abs(bal) < 0.01
      let vnext = $carry_next
      let have_below = 0
      let have_above = 0
      let side       = 0
    end
    let reach = 3
    if bal > 20
      let reach = 16
    end
    if vnext > vp + reach*vtz
      let vnext = vp + reach*vtz
    end
    if vnext < vp - 3*vtz
      let vnext = vp - 3*vtz
    end
    * a preset near zero reverses Q5 and stalls the first time step
    if vnext < 0.02
      let vnext = 0.02
    end
    if have_below = 1
      if have_above = 1
        let inside = 1
        if vnext <= below_eq
          let inside = 0
        end
        if vnext >= above_eq
          let inside = 0
        end
        if inside = 0
          let vnext = below_eq - f_below*(above_eq - below_eq)/(f_above - f_below)
        end
      end
    end
    let vold = vp
    let bold = bal
    let vp   = vnext
    let shot = shot + 1
  end
  if abs(bal) >= 0.01
    echo "case $&k did not balance after $&shots shots"
    quit 1
  end
  if miss >= 0.002
    echo "case $&k did not settle its preset after $&shots shots"
    quit 1
  end

  * ---------------------------------------------------------- scale for the next estimate
  if driven = 1
    if vfree >= 0.2
      let gnext = qstart*(exp((vp - vfree)/vtz) - 1)/ims
      if gnext > 0.25
        if gnext < 4
          let gcal  = gnext
          let gduty = dt
          let gcar  = fcar
          let genv  = fen
        end
      end
    end
  end
  let k = k + 1
end
