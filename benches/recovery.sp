* recovery bench: zero-input floor, and steps from zero input to full scale and to -14 dB
.include benches/fixture.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4

* ---------------------------------------------------------------- zero-input floor
* The supply sweep of start.inc leaves the zero-input operating point, its
* output current in ifree and C_AV's voltage in vfree.
let tc  = $temp
let vtz = 8.617333e-5*(tc + 273.15)
.include benches/start.inc
let floorua = ifree*1e6
let vrest   = vfree
echo "floor_ua = $&floorua"
echo "rest_v = $&vrest"

* ---------------------------------------------------------------- steps from zero input
* Each run starts with C_AV held at its zero-input voltage and the input
* off, and the input steps on at tstep. The -14 dB step charges C_AV from
* there with little more than the case's mean square, so its run is long.
let tmx   = 1/(40*100e6)
let afs   = vfs
let a14   = vfs*exp(-ln(10)*14/20)
alterparam amp=0
alterparam tstep=50n

alterparam astep=$&afs
let vtarget = vrest
.include benches/preset.inc
reset
save i(vmo) v(xdut.xcore.av)
tran $&tmx 4.05u 0 $&tmx
let iout = i(vmo)
let av   = v(xdut.xcore.av)
wrdata stepfs iout av
destroy all

* Twenty points a carrier period take a third off the long run's time. At
* tt they gave a recovery of 17.38 us against 17.13 us with forty.
let tmx14 = 2*tmx
alterparam astep=$&a14
let vtarget = vrest
.include benches/preset.inc
reset
save i(vmo) v(xdut.xcore.av)
tran $&tmx14 40.05u 0 $&tmx14
let iout = i(vmo)
let av   = v(xdut.xcore.av)
wrdata step14 iout av
destroy all

* ---------------------------------------------------------------- settled readings
alterparam tstep=1
alterparam astep=0
compose below     values 0 14
compose duties    values 1 1
compose carriers  values 100e6 100e6
compose envelopes values 100e6 100e6
compose periods   values 10 10
.include benches/reading.inc
.endc
.end
