* transfer bench: 100 MHz sine from full scale to 17 dB below
.include benches/fixture.inc
.control
set num_threads=1
compose below     values 0 6 10 14 17
compose duties    values 1 1 1 1 1
compose carriers  values 100e6 100e6 100e6 100e6 100e6
compose envelopes values 100e6 100e6 100e6 100e6 100e6
compose periods   values 10 10 10 10 10
.include benches/reading.inc
.endc
.end
