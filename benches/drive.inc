* ---------------------------------------------------------------------------
* drive.inc : supplies, RF drive, trim word and load
* ---------------------------------------------------------------------------
.include benches/fs_drive.inc
.include benches/trim_code.inc
.include benches/hints.inc
.include benches/hints_drawn.inc

* The chain's operating point with C_AV held converges at the typical corner
* only with the node voltage tolerance at 10 uV.
.option vntol=1e-5

* The extracted rsil segments leave chains of nodes that only leakage holds
* at the 1 V start of the supply sweep, so every node gets 1 Tohm to ground.
.option rshunt=1e12

* ---------------------------------------------------------------- drive settings
.param amp    = 0.1
.param fc     = 100meg
.param fenv   = 100meg
.param duty   = 1
.param tstep  = 1
.param astep  = 0
.param edge   = 100p
.param vpre   = 0.6
.csparam vfs  = {vfs}
.param glow   = {duty > 0.999 ? 1 : 0}

* ---------------------------------------------------------------- supplies and reference
VDD     vdd   0    {vdd}
VDDD    vddd  0    {vddd}
IREF    0     iref 100u

* ---------------------------------------------------------------- RF drive, 50 ohm per side
* The gate has real edges. A level step after tstep moves the amplitude by astep.
VGATE   gate  0    pulse({glow} 1 0 {edge} {edge} {duty/fenv-edge} {1/fenv})
VSTEP   level 0    pwl(0 {amp} {tstep} {amp} {tstep+edge} {amp+astep})
BSP     sp    0    v = v(level)*v(gate)*sin(2*pi*{fc}*time)
BSN     sn    0    v = -v(level)*v(gate)*sin(2*pi*{fc}*time)
RSP     sp    rfp  50
RSN     sn    rfn  50

* ---------------------------------------------------------------- trim word through 1 kohm
* Levels are held for the whole run, so the word has no edges here.
VT0     tv0   0    {vddd*(floor(code/1)-2*floor(code/2))}
VT1     tv1   0    {vddd*(floor(code/2)-2*floor(code/4))}
VT2     tv2   0    {vddd*(floor(code/4)-2*floor(code/8))}
VT3     tv3   0    {vddd*(floor(code/8)-2*floor(code/16))}
VT4     tv4   0    {vddd*(floor(code/16)-2*floor(code/32))}
VT5     tv5   0    {vddd*(floor(code/32)-2*floor(code/64))}
RT0     tv0   t0   1k
RT1     tv1   t1   1k
RT2     tv2   t2   1k
RT3     tv3   t3   1k
RT4     tv4   t4   1k
RT5     tv5   t5   1k

* ---------------------------------------------------------------- output into 1 kohm rppd
VMO     iout  iol  0
XLOAD   iol   0    0    rppd w=1u l=3.8u
