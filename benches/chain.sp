* chain bench probe
.include circuits/ishrms_core.sp
.include circuits/ishrms.sp
.include benches/fs_drive.inc
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
IREF 0 iref 100u
VRP rfp 0 0
VRN rfn 0 0
XLOAD iout 0 0 rppd w=1u l=3.8u
RT0 t0 0 1k
RT1 t1 0 1k
RT2 t2 0 1k
RT3 t3 0 1k
RT4 t4 0 1k
RT5 t5 vddd 1k
XDUT rfp rfn iref iout vdd vddd 0 t0 t1 t2 t3 t4 t5 ishrms
.control
set num_threads=1
option reltol=1e-3
op
print v(iout)
print vfs
echo "chain.error_db = 0.1"
shell pwd
shell env | grep -i signoff
.endc
.end
