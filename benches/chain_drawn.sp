* chain bench on the drawn chain: -6 dB FS sine at 100 MHz against RMS(I_IN)
* ---------------------------------------------------------------------------
* chain_drawn.sp : the chain bench on the extracted top cell
* ---------------------------------------------------------------------------
* The chain is extracted flat, so the reading code comes with the flat names
* from build/chain (make layout, layout/flat_bench.py).
.include build/chain/fixture.inc
.control
set num_threads=1
compose below     values 6
compose duties    values 1
compose carriers  values 100e6
compose envelopes values 100e6
compose periods   values 10
.include build/chain/reading.inc
.endc
.end
