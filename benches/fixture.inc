* ---------------------------------------------------------------------------
* fixture.inc : detector with drive, load and trim word
* ---------------------------------------------------------------------------
.include circuits/ishrms_core.sp
.include circuits/ishrms_chain.sp
.include benches/drive.inc

XDUT    rfp rfn iref iout vdd vddd 0 t0 t1 t2 t3 t4 t5 ishrms_chain

.ic v(xdut.xcore.av)={vpre}
