* flatness bench: -6 dB FS at 1 GHz against 100 MHz, equal drive
.include benches/fixture.inc
.control
set num_threads=1
compose below     values 6 6
compose duties    values 1 1
compose carriers  values 100e6 1e9
compose envelopes values 100e6 1e9
compose periods   values 10 50
.include benches/reading.inc
.endc
.end
