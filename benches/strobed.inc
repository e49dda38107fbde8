* ---------------------------------------------------------------------------
* strobed.inc : one long reading with the word loaded mid-run
* ---------------------------------------------------------------------------
* Expects lev (dB, negative) and vtarget, the C_AV equilibrium of the same
* word held on the trim inputs. The operating point holds the register in
* reset at code 32, so shooting on C_AV cannot settle. The run starts from
* the held word's equilibrium instead and lasts six windows, and the post
* script checks the last two for balance and agreement.
set wr_singlescale
set wr_vecnames
let cav   = 60e-12
let tc    = $temp
let vtz   = 8.617333e-5*(tc + 273.15)
let fcar  = 100e6
let np    = 10
let tw    = np/fcar
let tmx   = 1/(30*fcar)
let tend  = 6*tw
.include benches/start.inc

let a = vfs*exp(ln(10)*lev/20)
alterparam amp=$&a
alterparam fc=$&fcar
alterparam fenv=$&fcar
alterparam duty=1
option reltol=1e-4
.include benches/preset.inc
reset
.include benches/record_save.inc
tran $&tmx $&tend 0 $&tmx
let vheld = v(xdut.xcore.av)[0]
if abs(vheld - vtarget) > 1e-4
  echo "preset of $&vtarget V lost: C_AV started at $&vheld V"
  quit 1
end
let k = 0
.include benches/record.inc
echo "$&lev 1 $&fcar $&fcar $&np $&vtz $&cav 1 0" > meta0
