* startup bench: reference and bias lines from a 1 us supply ramp
* ---------------------------------------------------------------------------
* startup.sp : supply ramp from zero, bandgap start and device stress
* ---------------------------------------------------------------------------
.include circuits/ishrms_core.sp
.include circuits/ishrms_chain.sp
.include benches/trim_code.inc
.include benches/hints.inc
.include benches/hints_drawn.inc

* The extracted rsil segments leave chains of nodes that only leakage holds
* at the 1 V start of the supply sweep, so every node gets 1 Tohm to ground.
.option vntol=1e-5 rshunt=1e12

* ---------------------------------------------------------------- drive settings
.param vpre   = 0.6
.param ramp   = 1u

* ---------------------------------------------------------------- supplies and reference, ramped together
* The DC values serve the supply sweep, the ramps the transient.
VDD     vdd   0    dc {vdd}  pwl(0 0 {ramp} {vdd})
VDDD    vddd  0    dc {vddd} pwl(0 0 {ramp} {vddd})
IREF    0     iref dc 100u   pwl(0 0 {ramp} 100u)

* ---------------------------------------------------------------- RF inputs at rest behind 50 ohm
RSP     rfp   0    50
RSN     rfn   0    50

* ---------------------------------------------------------------- trim word through 1 kohm, ramped with VDDD
VT0     tv0   0    dc {vddd*(floor(code/1)-2*floor(code/2))}   pwl(0 0 {ramp} {vddd*(floor(code/1)-2*floor(code/2))})
VT1     tv1   0    dc {vddd*(floor(code/2)-2*floor(code/4))}   pwl(0 0 {ramp} {vddd*(floor(code/2)-2*floor(code/4))})
VT2     tv2   0    dc {vddd*(floor(code/4)-2*floor(code/8))}   pwl(0 0 {ramp} {vddd*(floor(code/4)-2*floor(code/8))})
VT3     tv3   0    dc {vddd*(floor(code/8)-2*floor(code/16))}  pwl(0 0 {ramp} {vddd*(floor(code/8)-2*floor(code/16))})
VT4     tv4   0    dc {vddd*(floor(code/16)-2*floor(code/32))} pwl(0 0 {ramp} {vddd*(floor(code/16)-2*floor(code/32))})
VT5     tv5   0    dc {vddd*(floor(code/32)-2*floor(code/64))} pwl(0 0 {ramp} {vddd*(floor(code/32)-2*floor(code/64))})
RT0     tv0   t0   1k
RT1     tv1   t1   1k
RT2     tv2   t2   1k
RT3     tv3   t3   1k
RT4     tv4   t4   1k
RT5     tv5   t5   1k

* ---------------------------------------------------------------- output into 1 kohm rppd
VMO     iout  iol  0
XLOAD   iol   0    0    rppd w=1u l=3.8u

XDUT    rfp rfn iref iout vdd vddd 0 t0 t1 t2 t3 t4 t5 ishrms_chain

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- final operating point
* The supply sweep of the other benches gives the operating point that the
* ramp must reach. A failed operating point or transient must stop the run.
set strict_errorhandling
.include benches/start.inc
reset
op
let rref = v(xdut.rref)
let vbn  = v(xdut.vbn)
let ir   = @n.xdut.xbias.xmr.nsg13_hv_nmos[ids]
let kick = @n.xdut.xbias.xms1.nsg13_hv_pmos[ids]
echo "$&rref $&vbn $&ir $&kick" > final

* ---------------------------------------------------------------- supply ramp
* Every hint is zero again, which is the operating point at zero supply. A
* source's DC value would take the place of its ramp's value at time zero in
* the transient's operating point, so the DC values are set to zero.
* C_AV is left to charge from zero, because the figures are the bias's.
.include benches/hints_clear.inc
.include benches/hints_drawn_clear.inc
reset
foreach source vdd vddd iref vt0 vt1 vt2 vt3 vt4 vt5
  alter $source dc = 0
end
* Collector-emitter voltages of every npn13G2, bias first, one line for each
* distinct pair of nets as in the stress bench.
save v(vdd) v(xdut.rref) v(xdut.vbn) v(xdut.vbf) v(xdut.xbias.st)
save v(xdut.vb) v(xdut.xbias.nb1) v(xdut.xbias.nc1) v(xdut.xbias.ng1) v(xdut.xbias.a) v(xdut.xbias.b8) v(xdut.xbias.vr) v(xdut.xbias.nv)
save v(xdut.cn) v(xdut.cp) v(xdut.vcol) v(xdut.xcore.av) v(xdut.xcore.iav) v(xdut.xcore.xav.q7c)
save v(xdut.xcore.xrt.c8f) v(xdut.xcore.xrt.a8) v(xdut.xcore.xrt.c10) v(xdut.xcore.xrt.c8) v(xdut.xcore.xrt.ng10) v(xdut.xcore.xrt.x9) v(xdut.xcore.xrt.y10)
save v(xdut.xcore.xsq.a) v(xdut.xcore.xsq.c1) v(xdut.xcore.xsq.q5c) v(xdut.xcore.xsq.ra) v(xdut.xcore.xsq.rc1) v(xdut.xcore.xsq.ren)
save v(xdut.xcore.xsq.rep) v(xdut.xcore.xsq.rk) v(xdut.xcore.xsq.ro) v(xdut.xcore.xsq.rx) v(xdut.xcore.xsq.ry) v(xdut.xcore.xsq.y)
save v(xdut.xpair.en) v(xdut.xpair.ep)
tran 10n 20u 0 10n
* names of their own, because vsupply and rref live on in other plots
let vdd_ramp  = v(vdd)
let rref_ramp = v(xdut.rref)
let vbn_ramp  = v(xdut.vbn)
let vbf_ramp  = v(xdut.vbf)
let st_ramp   = v(xdut.xbias.st)
wrdata ramp vdd_ramp rref_ramp vbn_ramp vbf_ramp st_ramp
let vce_qb1   = v(xdut.vb) - v(xdut.xbias.nb1)
let vce_qb0   = v(xdut.xbias.nb1)
let vce_qc    = v(xdut.xbias.nc1)
let vce_qg    = v(xdut.xbias.ng1)
let vce_qa    = v(xdut.xbias.a)
let vce_qb    = v(xdut.xbias.b8)
let vce_qv    = v(xdut.xbias.vr) - v(xdut.xbias.nv)
let vce_qv0   = v(xdut.xbias.nv)
wrdata bias vce_qb1 vce_qb0 vce_qc vce_qg vce_qa vce_qb vce_qv vce_qv0
let vce_qp    = v(xdut.cp) - v(xdut.xpair.ep)
let vce_qn    = v(xdut.cn) - v(xdut.xpair.en)
let vce_q1    = v(xdut.xcore.xsq.c1)
let vce_qc1   = v(xdut.cn) - v(xdut.xcore.xsq.c1)
let vce_q3    = v(xdut.vcol) - v(xdut.xcore.xsq.a)
let vce_q2    = v(xdut.cp) - v(xdut.xcore.xsq.a)
let vce_q4    = v(xdut.vcol) - v(xdut.xcore.xsq.y)
let vce_q6    = v(xdut.xcore.av)
let vce_q5    = v(xdut.xcore.xsq.q5c)
let vce_qrp   = v(xdut.xcore.xsq.rx) - v(xdut.xcore.xsq.rep)
let vce_qrn   = v(xdut.xcore.xsq.rk) - v(xdut.xcore.xsq.ren)
let vce_qr1   = v(xdut.xcore.xsq.rc1)
let vce_qrc1  = v(xdut.xcore.xsq.rk) - v(xdut.xcore.xsq.rc1)
let vce_qr3   = v(xdut.vcol) - v(xdut.xcore.xsq.ra)
let vce_qr2   = v(xdut.xcore.xsq.rx) - v(xdut.xcore.xsq.ra)
let vce_qr4   = v(xdut.vcol) - v(xdut.xcore.xsq.ry)
let vce_qr5   = v(xdut.xcore.xsq.ro)
let vce_q7    = v(xdut.xcore.xav.q7c)
let vce_q8    = v(xdut.xcore.xrt.c8)
let vce_qc8   = v(xdut.xcore.iav) - v(xdut.xcore.xrt.c8)
let vce_q8f   = v(xdut.xcore.xrt.c8f) - v(xdut.xcore.xrt.a8)
let vce_q9    = v(xdut.xcore.xrt.x9) - v(xdut.xcore.xrt.a8)
let vce_q10   = v(xdut.xcore.xrt.c10) - v(xdut.xcore.xrt.y10)
let vce_q11   = v(xdut.xcore.xrt.y10)
let vce_qg10  = v(xdut.xcore.xrt.ng10) - v(xdut.xcore.xrt.a8)
wrdata chain vce_qp vce_qn vce_q1 vce_qc1 vce_q3 vce_q2 vce_q4 vce_q6 vce_q5 vce_qrp vce_qrn vce_qr1 vce_qrc1 vce_qr3 vce_qr2 vce_qr4 vce_qr5 vce_q7 vce_q8 vce_qc8 vce_q8f vce_q9 vce_q10 vce_q11 vce_qg10
destroy all
.endc
.end
