* ---------------------------------------------------------------------------
* fixture_top.inc : detector with its trim register and strobe
* ---------------------------------------------------------------------------
.include circuits/ishrms_core.sp
.include circuits/ishrms.sp
.include build/logic/ishrms_trim.sp
.include benches/drive.inc

* ---------------------------------------------------------------- reset and strobe through 1 kohm
* Reset is asserted through the operating point, so the register starts at
* code 32. The word on t0 to t5 is then taken on the strobe's rising edge.
.param treset = 2n
.param tload  = 5n
.param wload  = 5n
VRESET  rv    0    pwl(0 0 {treset} 0 {treset+edge} {vddd})
VLOAD   lv    0    pulse(0 {vddd} {tload} {edge} {edge} {wload} 1)
RRESET  rv    resetn 1k
RLOAD   lv    load   1k

XDUT    rfp rfn iref iout vdd vddd 0 t0 t1 t2 t3 t4 t5 load resetn ishrms

.ic v(xdut.xcore.av)={vpre}
