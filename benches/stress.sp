* stress bench: largest V_CE of any npn, zero input at codes 0 and 63, and full scale
.include benches/fixture.inc
.control
set num_threads=1

* ---------------------------------------------------------------- full-scale reading
compose below     values 0
compose duties    values 1
compose carriers  values 100e6
compose envelopes values 100e6
compose periods   values 10
.include benches/reading.inc

* ---------------------------------------------------------------- collector-emitter pairs
* One line for each distinct collector and emitter net of the npn devices,
* taken from the cells. A new npn on other nets needs its line here.
let vce = 0
let condition = 0
while condition < 3
  * Full scale at the nominal code, then zero input at codes 0 and 63. Zero
  * input starts from its own operating point at the new code, which at
  * code 63, where the pedestal is negative, is where C_AV runs down to.
  if condition = 0
    alterparam amp=$&vfs
    let vtarget = vp
  else
    alterparam amp=0
    if condition = 1
      alterparam code=0
    else
      alterparam code=63
    end
    .include benches/start.inc
    let vtarget = vfree
  end
  .include benches/preset.inc
  reset
  save v(xdut.cn) v(xdut.cp) v(xdut.vb) v(xdut.vcol) v(xdut.xbias.a) v(xdut.xbias.b8) v(xdut.xbias.nb1) v(xdut.xbias.nc1) v(xdut.xbias.ng1) v(xdut.xbias.vr) v(xdut.xbias.nv) v(xdut.xcore.av) v(xdut.xcore.iav) v(xdut.xcore.xav.q7c) v(xdut.xcore.xrt.c8f) v(xdut.xcore.xrt.a8) v(xdut.xcore.xrt.c10) v(xdut.xcore.xrt.c8) v(xdut.xcore.xrt.ng10) v(xdut.xcore.xrt.x9) v(xdut.xcore.xrt.y10) v(xdut.xcore.xsq.a) v(xdut.xcore.xsq.c1) v(xdut.xcore.xsq.q5c) v(xdut.xcore.xsq.ra) v(xdut.xcore.xsq.rc1) v(xdut.xcore.xsq.ren) v(xdut.xcore.xsq.rep) v(xdut.xcore.xsq.rk) v(xdut.xcore.xsq.ro) v(xdut.xcore.xsq.rx) v(xdut.xcore.xsq.ry) v(xdut.xcore.xsq.y) v(xdut.xpair.en) v(xdut.xpair.ep)
  tran $&tmx $&tw 0 $&tmx
  let x = vecmax(v(xdut.vb,xdut.xbias.nb1))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xbias.nb1))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xbias.nc1))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xbias.ng1))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xbias.a))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xbias.b8))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xbias.vr,xdut.xbias.nv))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xbias.nv))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.cp,xdut.xpair.ep))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.cn,xdut.xpair.en))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xcore.xsq.c1))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.cn,xdut.xcore.xsq.c1))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.vcol,xdut.xcore.xsq.a))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.cp,xdut.xcore.xsq.a))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.vcol,xdut.xcore.xsq.y))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xcore.av))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xcore.xsq.q5c))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xcore.xsq.rx,xdut.xcore.xsq.rep))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xcore.xsq.rk,xdut.xcore.xsq.ren))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xcore.xsq.rc1))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xcore.xsq.rk,xdut.xcore.xsq.rc1))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.vcol,xdut.xcore.xsq.ra))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xcore.xsq.rx,xdut.xcore.xsq.ra))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.vcol,xdut.xcore.xsq.ry))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xcore.xsq.ro))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xcore.xav.q7c))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xcore.xrt.c8))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xcore.iav,xdut.xcore.xrt.c8))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xcore.xrt.c8f,xdut.xcore.xrt.a8))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xcore.xrt.x9,xdut.xcore.xrt.a8))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xcore.xrt.c10,xdut.xcore.xrt.y10))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xcore.xrt.y10))
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xdut.xcore.xrt.ng10,xdut.xcore.xrt.a8))
  if x > vce
    let vce = x
  end
  set carry_vce = "$&vce"
  destroy all
  let vce = $carry_vce
  echo "after condition $&condition the largest V_CE is $&vce V"
  let condition = condition + 1
end
echo "vce_max_v = $&vce"
.endc
.end
