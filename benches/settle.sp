* settle bench: step from 14 dB below full scale to full scale
.include benches/fixture.inc
.control
set num_threads=1
compose below     values 0 14
compose duties    values 1 1
compose carriers  values 100e6 100e6
compose envelopes values 100e6 100e6
compose periods   values 10 10
.include benches/reading.inc

* ---------------------------------------------------------------- step run
* C_AV starts from the -14 dB preset that the last case found.
let afs   = vfs
let a14   = vfs*exp(-ln(10)*14/20)
let astep = afs - a14
let tmx   = 1/(40*100e6)
alterparam amp=$&a14
alterparam astep=$&astep
alterparam tstep=50n
let vtarget = vp
.include benches/preset.inc
reset
save i(vmo)
tran $&tmx 1.05u 0 $&tmx
let iout = i(vmo)
wrdata step iout
.endc
.end
