* supply bench: current from VDD and VDDD at zero input and at full scale
.include benches/fixture.inc
.control
set num_threads=1
compose below     values 0
compose duties    values 1
compose carriers  values 100e6
compose envelopes values 100e6
compose periods   values 10
.include benches/reading.inc

* ---------------------------------------------------------------- both inputs, one window each
* Supply current comes from a transient because an operating point that
* fails to converge silently turns into a transient one.
let idd = 0
let condition = 0
while condition < 2
  if condition = 0
    alterparam amp=0
    let vtarget = vfree
  else
    alterparam amp=$&vfs
    let vtarget = vp
  end
  .include benches/preset.inc
  reset
  save i(vdd) i(vddd)
  tran $&tmx $&tw 0 $&tmx
  let total = -i(vdd) - i(vddd)
  meas tran iavg avg total from=0 to=$&tw
  set carry_i = "$&iavg"
  destroy all
  echo "condition $&condition draws $carry_i A"
  if $carry_i > idd
    let idd = $carry_i
  end
  let condition = condition + 1
end
let idd_ua = idd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
