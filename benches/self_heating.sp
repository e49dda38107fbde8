* self-heating bench: npn13G2 dissipation with AV held at the -6 dB mean square
.include benches/fixture.inc

* ---------------------------------------------------------------- AV held
* AV is held where Q6 carries the mean square of the -6 dB reading, so that
* the averager and rooter dissipate what they do in the chain bench. The
* pair and the loop dissipate their zero-input power on average, because
* their collector currents move linearly with the input.
.param vhold = 0.58
VHOLD   xdut.xcore.av 0 dc {vhold}

.control
set num_threads=1
set strict_errorhandling
alterparam amp=0
let tc     = $temp
let vtz    = 8.617333e-5*(tc + 273.15)
let ibn    = 100e-6
let ims    = 0.75*0.75*ibn/2*exp(-0.6*ln(10))
.include benches/start.inc

* ---------------------------------------------------------------- hold point
* Newton in the log domain on Q6's current, in steps of at most 12 mV, as
* in the pedestal bench
let vhnow = 0.58
let pass  = 0
while pass < 40
  alterparam vhold=$&vhnow
  reset
  op
  let x = @q.xdut.xcore.xav.xq6_0.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_1.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_2.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_3.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_4.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_5.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_6.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_7.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_8.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_9.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_10.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_11.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_12.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_13.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_14.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_15.qnpn13g2[ic]
  .include benches/hints_op.inc
  set carry_q6 = "$&x"
  destroy all
  let iq6   = $carry_q6
  let vnext = vhnow + vtz*ln(ims/iq6)
  if abs(vnext - vhnow) < 1e-5
    break
  end
  if vnext > vhnow + 0.012
    let vnext = vhnow + 0.012
  end
  if vnext < vhnow - 0.012
    let vnext = vhnow - 0.012
  end
  let vhnow = vnext
  let pass  = pass + 1
end
echo "$&vhnow $&iq6 $&ims" > hold

* ---------------------------------------------------------------- every npn13G2
* The probes name every unit, which `show` would cut to 21 characters.
reset
op
.include build/self_heating/probes.inc
echo "av_hold_v = $&vhnow"
.endc
.end
