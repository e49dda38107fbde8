* pedestal bench: zero-input pedestal of the nominal die at its trim code
.include benches/fixture.inc

* ---------------------------------------------------------------- AV held
* AV is held where Q6 carries the mean square of the -14 dB reading, so that
* Q5 and the trim see that reading's collector voltage and a negative
* pedestal does not run C_AV down.
.param vhold = 0.58
VHOLD   xdut.xcore.av 0 dc {vhold}

.control
set num_threads=1

* A failed operating point must stop the run rather than fall back to a
* transient from zero.
set strict_errorhandling
alterparam amp=0
let tc     = $temp
let vtz    = 8.617333e-5*(tc + 273.15)
let ibn    = 100e-6
let ims    = 0.75*0.75*ibn/2*exp(-1.4*ln(10))
.include benches/start.inc

* ---------------------------------------------------------------- hold point
* Newton in the log domain on Q6's own current, which the hold alone sets.
* Steps are held to 12 mV, like the preset walk, so that each operating
* point starts from hints close to its solution.
let vhnow = 0.58
let pass  = 0
let iq6   = 0
while pass < 40
  alterparam vhold=$&vhnow
  reset
  op
  let x = @q.xdut.xcore.xav.xq6_0.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_1.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_2.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_3.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_4.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_5.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_6.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_7.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_8.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_9.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_10.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_11.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_12.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_13.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_14.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_15.qnpn13g2[ic]
  .include benches/hints_op.inc
  .include benches/hints_drawn_op.inc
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

* ---------------------------------------------------------------- squarer current at three codes
* The nominal code, then 32, where the trim nets to zero, and 0, which adds
* 32 LSB and so gives the trim's own LSB. The keep-alive into IAV counts
* with the pedestal, because Q7 and the turn-around mirror AV's current one
* to one.
let step = 0
while step < 3
  if step = 1
    alterparam code=32
  end
  if step = 2
    alterparam code=0
  end
  reset
  op
  let word   = (v(tv0) + 2*v(tv1) + 4*v(tv2) + 8*v(tv3) + 16*v(tv4) + 32*v(tv5))/v(vddd)
  let iav    = @q.xdut.xcore.xav.xq6_0.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_0.qnpn13g2[ib] + @q.xdut.xcore.xav.xq6_1.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_1.qnpn13g2[ib] + @q.xdut.xcore.xav.xq6_2.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_2.qnpn13g2[ib] + @q.xdut.xcore.xav.xq6_3.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_3.qnpn13g2[ib] + @q.xdut.xcore.xav.xq6_4.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_4.qnpn13g2[ib] + @q.xdut.xcore.xav.xq6_5.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_5.qnpn13g2[ib] + @q.xdut.xcore.xav.xq6_6.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_6.qnpn13g2[ib] + @q.xdut.xcore.xav.xq6_7.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_7.qnpn13g2[ib] + @q.xdut.xcore.xav.xq6_8.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_8.qnpn13g2[ib] + @q.xdut.xcore.xav.xq6_9.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_9.qnpn13g2[ib] + @q.xdut.xcore.xav.xq6_10.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_10.qnpn13g2[ib] + @q.xdut.xcore.xav.xq6_11.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_11.qnpn13g2[ib] + @q.xdut.xcore.xav.xq6_12.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_12.qnpn13g2[ib] + @q.xdut.xcore.xav.xq6_13.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_13.qnpn13g2[ib] + @q.xdut.xcore.xav.xq6_14.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_14.qnpn13g2[ib] + @q.xdut.xcore.xav.xq6_15.qnpn13g2[ic] + @q.xdut.xcore.xav.xq6_15.qnpn13g2[ib] + @q.xdut.xcore.xav.xq7_0.qnpn13g2[ib] + @q.xdut.xcore.xav.xq7_1.qnpn13g2[ib] + @q.xdut.xcore.xav.xq7_2.qnpn13g2[ib] + @q.xdut.xcore.xav.xq7_3.qnpn13g2[ib] + @q.xdut.xcore.xav.xq7_4.qnpn13g2[ib] + @q.xdut.xcore.xav.xq7_5.qnpn13g2[ib] + @q.xdut.xcore.xav.xq7_6.qnpn13g2[ib] + @q.xdut.xcore.xav.xq7_7.qnpn13g2[ib] + @q.xdut.xcore.xav.xq7_8.qnpn13g2[ib] + @q.xdut.xcore.xav.xq7_9.qnpn13g2[ib] + @q.xdut.xcore.xav.xq7_10.qnpn13g2[ib] + @q.xdut.xcore.xav.xq7_11.qnpn13g2[ib] + @q.xdut.xcore.xav.xq7_12.qnpn13g2[ib] + @q.xdut.xcore.xav.xq7_13.qnpn13g2[ib] + @q.xdut.xcore.xav.xq7_14.qnpn13g2[ib] + @q.xdut.xcore.xav.xq7_15.qnpn13g2[ib] + i(vhold)
  let ika    = abs(@n.xdut.xcore.xrt.xmka.nsg13_hv_pmos[ids])
  let iq5    = 8*@q.xdut.xcore.xsq.xq5_0.qnpn13g2[ic]
  let iqr5   = 2*@q.xdut.xcore.xsq.xqr5_0.qnpn13g2[ic]
  let vro    = v(xdut.xcore.xsq.ro)
  let vq5c   = v(xdut.xcore.xsq.q5c)
  echo "$&word $&iav $&ika $&iq5 $&iqr5 $&vro $&vq5c" > point$&step
  destroy all
  let step = step + 1
end
.endc
.end
