* crest bench: gated 100 MHz carriers against sines of equal RMS
.include benches/fixture.inc
.control
set num_threads=1
* duty 2/9 at -10 dB and duty 2/25 at -12 dB, each beside its sine
compose below     values 10 10 12 12
compose duties    values 0.2222222222 1 0.08 1
compose carriers  values 100e6 100e6 100e6 100e6
compose envelopes values 5e6 100e6 5e6 100e6
compose periods   values 1 20 1 20
.include benches/reading.inc
.endc
.end
