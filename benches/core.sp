* core bench: drawn core at -6 dB FS, 100 MHz sine input currents
* ---------------------------------------------------------------------------
* core.sp : extracted core against RMS(I_IN) at -6 dB FS
* ---------------------------------------------------------------------------
* The input pair stays in at zero RF input, so that I_B, the impedance and
* the capacitance at X and K are its own, and a 100 MHz current between its
* collectors adds +-I_IN. The chain and its load are the other benches'
* fixture, whose core and chain levels come from circuits/. Every leaf is
* its extracted netlist, as in the detector's configuration, whose hints the
* fixture carries.
.include benches/fixture.inc

* ---------------------------------------------------------------- current drive between the collectors
* The RF drive is held at zero, so RFP and RFN rest behind 50 ohm.
.param iamp   = 0
.param idc    = 0
IIN     xdut.cp xdut.cn sin(0 {iamp} {fc})
BDC     xdut.cp xdut.cn i = {idc}*pow(max(v(vdd) - 1, 0)/({vdd} - 1), 2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let cav     = 70e-12
let ibn     = 100e-6
let lsb     = 125e-9
let fcar    = 100e6
let periods = 10
let shots   = 20
let vtz     = 8.617333e-5*($temp + 273.15)
* peak I_IN of 0.375 I_B, 6 dB below full scale
let ipeak   = 0.375*ibn
* The RF drive stays off. Its gate would still cut the time step at an edge
* every carrier period, so its envelope is slowed to 1 Hz.
alterparam amp=0
alterparam fenv=1
alterparam iamp=$&ipeak
alterparam fc=$&fcar

* ---------------------------------------------------------------- first preset
* A DC input current equal to the RMS of the sine gives the squarer's mean
* output, so C_AV's voltage at the end of a supply sweep with that input is
* the first preset. The supply is swept up from 1 V with C_AV open, each
* step from the last, as benches/start.inc does, and the input follows the
* supply so that the chain starts from off. The sweeps run in 10 mV steps
* at reltol 1e-3, as benches/start.inc does, because the reference's loops
* lost a 20 mV step at slow_cold.
let vsupply   = @vdd[dc]
let sweepstep = (vsupply - 1)/ceil((vsupply - 1)/0.01)
let sweepstop = vsupply + sweepstep/2
let irms      = ipeak/sqrt(2)
alterparam idc=$&irms
.include benches/hints_clear.inc
reset
save v(vdd) v(xdut.xcore.av)
option reltol=1e-3
dc vdd 1 $&sweepstop $&sweepstep
option reltol=1e-4
let hintpoint = length(v(xdut.xcore.av)) - 1
let vfirst = v(xdut.xcore.av)[hintpoint]
let vlast  = v(vdd)[hintpoint]
set carry_first = "$&vfirst"
set carry_last  = "$&vlast"
destroy all
if abs($carry_last - vsupply) > 1e-3
  echo "supply sweep with DC input ended at $carry_last V, not $&vsupply V"
  quit 1
end
let vp = $carry_first
echo "first preset from the DC input: AV $&vp V"

* ---------------------------------------------------------------- zero-input start
* The same sweep at zero input leaves the hints for every later preset. No
* Q6 probe is taken, because extracted devices keep no names.
alterparam idc=0
.include benches/hints_clear.inc
reset
.include benches/hints_save.inc
save v(vdd) i(vmo)
option reltol=1e-3
dc vdd 1 $&sweepstop $&sweepstep
option reltol=1e-4
let hintpoint = length(v(xdut.xcore.av)) - 1
.include benches/hints_take.inc
let vfree = v(xdut.xcore.av)[hintpoint]
let vlast = v(vdd)[hintpoint]
set carry_free = "$&vfree"
set carry_last = "$&vlast"
destroy all
if abs($carry_last - vsupply) > 1e-3
  echo "supply sweep ended at $carry_last V, not $&vsupply V"
  quit 1
end
let vfree = $carry_free
let vnow  = vfree
echo "zero-input operating point: AV $&vfree V"

* ---------------------------------------------------------------- shooting on C_AV
* Newton in the log domain on the drift of C_AV over the last of three
* windows, as in benches/reading.inc, with the Q6 current estimated from the
* output. A run is recorded once the drift is under 1% of that current.
let tw     = periods/fcar
let tmx    = 1/(40*fcar)
let tend   = 3*tw
let tmid   = 2*tw
let tlast  = tend - tmx/10
let shot   = 0
let bal    = 1
while shot < shots
  let vtarget = vp
  .include benches/preset.inc
  reset
  save v(xdut.xcore.av) i(vmo) @q.xdut.xpair.xqp_0.qnpn13g2[ic] @q.xdut.xpair.xqp_1.qnpn13g2[ic] @q.xdut.xpair.xqp_2.qnpn13g2[ic] @q.xdut.xpair.xqp_3.qnpn13g2[ic] @q.xdut.xpair.xqn_0.qnpn13g2[ic] @q.xdut.xpair.xqn_1.qnpn13g2[ic] @q.xdut.xpair.xqn_2.qnpn13g2[ic] @q.xdut.xpair.xqn_3.qnpn13g2[ic]
  tran $&tmx $&tend 0 $&tmx
  meas tran iom avg i(vmo) from=$&tmid to=$&tlast
  meas tran va0 find v(xdut.xcore.av) at=$&tmid
  meas tran va1 find v(xdut.xcore.av) at=$&tlast
  let vheld  = v(xdut.xcore.av)[0]
  let idiode = iom*iom/ibn
  if idiode < lsb
    let idiode = lsb
  end
  let balt  = cav*(va1 - va0)/tw/idiode
  let ratio = 1 + balt
  if ratio < 0.01
    let ratio = 0.01
  end
  if ratio > 100
    let ratio = 100
  end
  let vnext = va1 + vtz*ln(ratio)
  set carry_held = "$&vheld"
  set carry_b    = "$&balt"
  set carry_next = "$&vnext"
  if abs(balt) < 0.01
    * ---------------------------------------------------------- record this run
    let icp  = @q.xdut.xpair.xqp_0.qnpn13g2[ic]+@q.xdut.xpair.xqp_1.qnpn13g2[ic]+@q.xdut.xpair.xqp_2.qnpn13g2[ic]+@q.xdut.xpair.xqp_3.qnpn13g2[ic]
    let icn  = @q.xdut.xpair.xqn_0.qnpn13g2[ic]+@q.xdut.xpair.xqn_1.qnpn13g2[ic]+@q.xdut.xpair.xqn_2.qnpn13g2[ic]+@q.xdut.xpair.xqn_3.qnpn13g2[ic]
    let iin  = (icp - icn)/2 + ipeak*sin(2*pi*fcar*time)
    let ib   = (icp + icn)/2
    let iout = i(vmo)
    let vav  = v(xdut.xcore.av)
    wrdata case0 iout iin ib vav
  end
  destroy all
  if abs($carry_held - vp) > 1e-4
    echo "preset of $&vp V lost: C_AV started at $carry_held V"
    quit 1
  end
  let bal = $carry_b
  echo "shot $&shot: preset $&vp V, balance $&bal, equilibrium estimate $carry_next V"
  if abs(bal) < 0.01
    echo "-6 1 $&fcar $&fcar $&periods $&vtz $&cav $&shot $&bal" > meta0
    break
  end

  * ------------------------------------------------------------ next preset, 3 V_T a step at most
  let vnext = $carry_next
  if vnext > vp + 3*vtz
    let vnext = vp + 3*vtz
  end
  if vnext < vp - 3*vtz
    let vnext = vp - 3*vtz
  end
  if vnext < 0.02
    let vnext = 0.02
  end
  let vp   = vnext
  let shot = shot + 1
end
if abs(bal) >= 0.01
  echo "C_AV did not balance after $&shots shots"
  quit 1
end
.endc
.end
