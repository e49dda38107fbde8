* chain bench: -6 dB FS sine at 100 MHz against RMS(I_IN)
.include benches/fixture.inc
.control
set num_threads=1
compose below     values 6
compose duties    values 1
compose carriers  values 100e6
compose envelopes values 100e6
compose periods   values 10
.include benches/reading.inc
.endc
.end
