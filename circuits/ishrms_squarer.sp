* ---------------------------------------------------------------------------
* ishrms_squarer.sp : translinear squarer, pedestal replica, trim
* ---------------------------------------------------------------------------
* The loop Q1 Q2 Q4 Q5 holds I_C1 I_C2 = I_C4 I_C5. Q1 carries I_B + I_IN and
* Q2 carries I_B - I_IN, both left over from the 2 I_B folds after the pair's
* collectors, and Q4 carries I_B, so Q5 sinks I_B - I_IN^2/I_B from AV.
* Q3 closes Q1 as a diode one V_BE up, so that Q2 can be stacked on Q1.
* The replica is the same pair, fold and loop at I_B/4 and equal density with
* no input. Its Q5 current, mirrored by four, sources the pedestal into AV.
* Q5 and QR5 are cascoded from one line, so that both collectors sit near
* 0.3 V and Q5's no longer follows AV.
* Loop devices are eight separate unit instances (two quads) because the kit
* draws each instance's area on its own. Eight keeps the X node above 4 GHz.
* Device figures below come from the sizing tables (npn13G2 at V_CE 1 V,
* MOS at |V_DS| 1 V) at the typical corner unless another corner is named.

.subckt ishrms_squarer X K AV VDD VDDD VCOL VSS VB VBN VBF VBPC VCQ T0 T1 T2 T3 T4 T5

* ---------------------------------------------------------------- folds, 2 I_B per side
* 2.7 uA/um, gm/ID 4.6. 7.5 units, because at 1.5 V across them the folds
* run 7% above the mirror's diode while the pair's tail runs 3% below its own.
XMFX    X    VBF  VDD  VDD  sg13_hv_pmos w=75u  l=1u ng=8 as=21.8p ad=21.8p ps=156u pd=156u
XMFK    K    VBF  VDD  VDD  sg13_hv_pmos w=75u  l=1u ng=8 as=21.8p ad=21.8p ps=156u pd=156u

* ---------------------------------------------------------------- Q1, diode by way of Q3 and Qc1
* Q1 12.5 uA a unit: fT 15.6 GHz, Cbe 2.9 fF, Cbc 1.8 fF. Qc1 25 uA: fT 30 GHz
XQ1_0    C1   A    VSS  VSS  npn13G2 Nx=1 selft=0
XQ1_1    C1   A    VSS  VSS  npn13G2 Nx=1 selft=0
XQ1_2    C1   A    VSS  VSS  npn13G2 Nx=1 selft=0
XQ1_3    C1   A    VSS  VSS  npn13G2 Nx=1 selft=0
XQ1_4    C1   A    VSS  VSS  npn13G2 Nx=1 selft=0
XQ1_5    C1   A    VSS  VSS  npn13G2 Nx=1 selft=0
XQ1_6    C1   A    VSS  VSS  npn13G2 Nx=1 selft=0
XQ1_7    C1   A    VSS  VSS  npn13G2 Nx=1 selft=0
XQC1_0   K    VB   C1   VSS  npn13G2 Nx=1 selft=0
XQC1_1   K    VB   C1   VSS  npn13G2 Nx=1 selft=0
XQC1_2   K    VB   C1   VSS  npn13G2 Nx=1 selft=0
XQC1_3   K    VB   C1   VSS  npn13G2 Nx=1 selft=0
* 190 fF at K moves the Q1 loop's crossover below node A's pole
XCK     K    VSS            cap_cmim     w=11.25u l=11.25u
* Q3 31 uA a unit at zero input: fT 36 GHz, Cbe 3.1 fF
XQ3_0    VCOL K    A    VSS  npn13G2 Nx=1 selft=0
XQ3_1    VCOL K    A    VSS  npn13G2 Nx=1 selft=0
XQ3_2    VCOL K    A    VSS  npn13G2 Nx=1 selft=0
XQ3_3    VCOL K    A    VSS  npn13G2 Nx=1 selft=0

* ---------------------------------------------------------------- Q2, stacked on Q1
* 12.5 uA a unit: fT 15.6 GHz, Cbe 2.9 fF, Cbc 1.8 fF
XQ2_0    X    X    A    VSS  npn13G2 Nx=1 selft=0
XQ2_1    X    X    A    VSS  npn13G2 Nx=1 selft=0
XQ2_2    X    X    A    VSS  npn13G2 Nx=1 selft=0
XQ2_3    X    X    A    VSS  npn13G2 Nx=1 selft=0
XQ2_4    X    X    A    VSS  npn13G2 Nx=1 selft=0
XQ2_5    X    X    A    VSS  npn13G2 Nx=1 selft=0
XQ2_6    X    X    A    VSS  npn13G2 Nx=1 selft=0
XQ2_7    X    X    A    VSS  npn13G2 Nx=1 selft=0
* 225 uA keeps Q3 above 40 uA at the negative input peak (5 uA/um, gm/ID 6.3)
XMSA    A    VBN  VSS  VSS  sg13_hv_nmos w=45u  l=1u ng=9 as=13.1p ad=13.1p ps=93.6u pd=93.6u

* ---------------------------------------------------------------- Q4 at I_B, Q5 output
* Q4 12.5 uA and Q5 13.6 uA a unit: fT 16 to 17 GHz, Cbe 3.0 fF, Cbc 1.8 fF.
* The Y sink runs at 5 uA/um, gm/ID 6.3.
XQ4_0    VCOL X    Y    VSS  npn13G2 Nx=1 selft=0
XQ4_1    VCOL X    Y    VSS  npn13G2 Nx=1 selft=0
XQ4_2    VCOL X    Y    VSS  npn13G2 Nx=1 selft=0
XQ4_3    VCOL X    Y    VSS  npn13G2 Nx=1 selft=0
XQ4_4    VCOL X    Y    VSS  npn13G2 Nx=1 selft=0
XQ4_5    VCOL X    Y    VSS  npn13G2 Nx=1 selft=0
XQ4_6    VCOL X    Y    VSS  npn13G2 Nx=1 selft=0
XQ4_7    VCOL X    Y    VSS  npn13G2 Nx=1 selft=0
XMSY    Y    VBN  VSS  VSS  sg13_hv_nmos w=20u  l=1u ng=4 as=5.8p  ad=5.8p  ps=41.6u pd=41.6u
XQ5_0    Q5C  Y    VSS  VSS  npn13G2 Nx=1 selft=0
XQ5_1    Q5C  Y    VSS  VSS  npn13G2 Nx=1 selft=0
XQ5_2    Q5C  Y    VSS  VSS  npn13G2 Nx=1 selft=0
XQ5_3    Q5C  Y    VSS  VSS  npn13G2 Nx=1 selft=0
XQ5_4    Q5C  Y    VSS  VSS  npn13G2 Nx=1 selft=0
XQ5_5    Q5C  Y    VSS  VSS  npn13G2 Nx=1 selft=0
XQ5_6    Q5C  Y    VSS  VSS  npn13G2 Nx=1 selft=0
XQ5_7    Q5C  Y    VSS  VSS  npn13G2 Nx=1 selft=0
* Q5 cascode at 0.71 uA/um, gm/ID 13.2 (12.3 at fast_hot). The unit npn
* keeps its Early slope down to 0.25 V, and the cascode stays saturated with
* AV down to 0.5 V, where the -17 dB reading sits at fast_hot.
XMC5    AV   VCQ  Q5C  VSS  sg13_hv_nmos w=160u l=1u ng=16 as=46.4p ad=46.4p ps=321u pd=321u

* ---------------------------------------------------------------- replica pair at zero input
* 160 kohm matches the main pair's base drop at a quarter of its base current.
* 25 uA a unit: fT 30 GHz, Cbe 3.1 fF. Tail 5 uA/um, gm/ID 6.3.
XRRP    VB   RIP  VSS       rppd         w=1u   l=30u b=19
XRRN    VB   RIN  VSS       rppd         w=1u   l=30u b=19
XQRP    RX   RIP  REP  VSS  npn13G2 Nx=1 selft=0
XQRN    RK   RIN  REN  VSS  npn13G2 Nx=1 selft=0
XRREP   REP  RTL  VSS       rsil         w=1u   l=34u b=19
XRREN   REN  RTL  VSS       rsil         w=1u   l=34u b=19
XMRT    RTL  VBN  VSS  VSS  sg13_hv_nmos w=10u  l=1u ng=2 as=2.9p  ad=2.9p  ps=21.6u pd=21.6u

* ---------------------------------------------------------------- replica folds and loop
* The densities of the main loop: folds 2.7 uA/um, npn 12.5 to 31 uA a unit
XMRFX   RX   VBF  VDD  VDD  sg13_hv_pmos w=18.75u l=1u ng=2 as=5.4p ad=5.4p ps=38.7u pd=38.7u
XMRFK   RK   VBF  VDD  VDD  sg13_hv_pmos w=18.75u l=1u ng=2 as=5.4p ad=5.4p ps=38.7u pd=38.7u
XQR1_0   RC1  RA   VSS  VSS  npn13G2 Nx=1 selft=0
XQR1_1   RC1  RA   VSS  VSS  npn13G2 Nx=1 selft=0
XQRC1_0  RK   VB   RC1  VSS  npn13G2 Nx=1 selft=0
* 74 fF, more than a quarter of XCK, because the drawn wiring weighs four
* times as much on the replica's loop nodes
XCRK    RK   VSS            cap_cmim     w=7u   l=7u
XQR3_0   VCOL RK   RA   VSS  npn13G2 Nx=1 selft=0
XQR2_0   RX   RX   RA   VSS  npn13G2 Nx=1 selft=0
XQR2_1   RX   RX   RA   VSS  npn13G2 Nx=1 selft=0
XMRSA   RA   VBN  VSS  VSS  sg13_hv_nmos w=11.25u l=1u ng=2 as=3.3p ad=3.3p ps=24.1u pd=24.1u
XQR4_0   VCOL RX   RY   VSS  npn13G2 Nx=1 selft=0
XQR4_1   VCOL RX   RY   VSS  npn13G2 Nx=1 selft=0
XMRSY   RY   VBN  VSS  VSS  sg13_hv_nmos w=5u   l=1u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u
XQR5_0   RO   RY   VSS  VSS  npn13G2 Nx=1 selft=0
XQR5_1   RO   RY   VSS  VSS  npn13G2 Nx=1 selft=0

* ---------------------------------------------------------------- pedestal mirror, times four
* PMOS at 0.68 uA/um, gm/ID 8.4 (7.9 at fast_hot), so that the mirror stays
* saturated in the 0.45 V that VBPC leaves. At 2.7 uA/um it ran in triode, and
* the two cascodes' drains, 1.8 V apart, moved its ratio by 1.6 LSB over
* corners.
* The NMOS cascode matches Q5's at 0.68 uA/um.
XMRC    RD   VCQ  RO   VSS  sg13_hv_nmos w=40u  l=1u ng=4 as=11.6p ad=11.6p ps=80.6u pd=80.6u
XMPDC   RD   VBPC RS   VDD  sg13_hv_pmos w=40u  l=1u ng=4 as=11.6p ad=11.6p ps=80.6u pd=80.6u
XMPD    RS   RD   VDD  VDD  sg13_hv_pmos w=40u  l=1u ng=4 as=11.6p ad=11.6p ps=80.6u pd=80.6u
XMPO_0  PS   RD   VDD  VDD  sg13_hv_pmos w=40u  l=1u ng=4 as=11.6p ad=11.6p ps=80.6u pd=80.6u
XMPO_1  PS   RD   VDD  VDD  sg13_hv_pmos w=40u  l=1u ng=4 as=11.6p ad=11.6p ps=80.6u pd=80.6u
XMPO_2  PS   RD   VDD  VDD  sg13_hv_pmos w=40u  l=1u ng=4 as=11.6p ad=11.6p ps=80.6u pd=80.6u
XMPO_3  PS   RD   VDD  VDD  sg13_hv_pmos w=40u  l=1u ng=4 as=11.6p ad=11.6p ps=80.6u pd=80.6u
XMPOC   AV   VBPC PS   VDD  sg13_hv_pmos w=160u l=1u ng=16 as=46.4p ad=46.4p ps=321u pd=321u

* ---------------------------------------------------------------- keep-alive copy
* The rooter's keep-alive into IAV reads as about 0.45 LSB of pedestal. A
* copy of it, turned by a mirror of trim sink units, sinks the same current
* at Q5C, so that the nominal die sits on code 32. It must follow XMKA in the
* rooter.
XMKC    KC   VBF  VDD  VDD  sg13_hv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.9u pd=0.9u
XMKD    KC   KC   VSS  VSS  sg13_hv_nmos w=1u   l=4u ng=1  as=0.29p  ad=0.29p  ps=2.6u   pd=2.6u
XMKO    Q5C  KC   VSS  VSS  sg13_hv_nmos w=1u   l=4u ng=1  as=0.29p  ad=0.29p  ps=2.6u   pd=2.6u

* ---------------------------------------------------------------- trim, LSB 125 nA
* Sinks and switches are unit fingers, one of each per LSB, so that every
* unit carries the same current and drops the same voltage in its switch.
* The reference has its own switch, held on from VDDD, and a cascode from VCQ
* that sets its drains at Q5C like the bits'. Sink unit 1u/4u at 0.13 uA/um,
* gm/ID 13.5. Sources 2.7 uA/um, gm/ID 4.6, cascode 0.72 uA/um, gm/ID 13.1.
* fixed 32 LSB source
XMTP    TS   VBF  VDD  VDD  sg13_hv_pmos w=1.6u l=1u ng=1  as=0.46p  ad=0.46p  ps=3.8u   pd=3.8u
XMTPC   AV   VBPC TS   VDD  sg13_hv_pmos w=1.6u l=1u ng=1  as=0.46p  ad=0.46p  ps=3.8u   pd=3.8u
* 32 LSB reference, a copy of the fixed source
XMTR    TR   VBF  VDD  VDD  sg13_hv_pmos w=1.6u l=1u ng=1  as=0.46p  ad=0.46p  ps=3.8u   pd=3.8u
XMTRC   TG   VBPC TR   VDD  sg13_hv_pmos w=1.6u l=1u ng=1  as=0.46p  ad=0.46p  ps=3.8u   pd=3.8u
XMTC    TG   VCQ  TD   VSS  sg13_hv_nmos w=6u   l=1u ng=1  as=1.74p  ad=1.74p  ps=12.6u  pd=12.6u
XMTD    TD   TG   TW   VSS  sg13_hv_nmos w=32u  l=4u ng=32 as=9.28p  ad=9.28p  ps=64.6u  pd=64.6u
XMTW    TW   VDDD VSS  VSS  sg13_hv_nmos w=64u  l=0.45u ng=32 as=18.6p ad=18.6p ps=128.6u pd=128.6u
* binary sink into Q5C
XMB0    Q5C  TG   TB0  VSS  sg13_hv_nmos w=1u   l=4u ng=1  as=0.29p  ad=0.29p  ps=2.6u   pd=2.6u
XMW0    TB0  T0   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1  as=0.58p ad=0.58p ps=4.6u  pd=4.6u
XMB1    Q5C  TG   TB1  VSS  sg13_hv_nmos w=2u   l=4u ng=2  as=0.58p  ad=0.58p  ps=4.6u   pd=4.6u
XMW1    TB1  T1   VSS  VSS  sg13_hv_nmos w=4u   l=0.45u ng=2  as=1.16p ad=1.16p ps=8.6u  pd=8.6u
XMB2    Q5C  TG   TB2  VSS  sg13_hv_nmos w=4u   l=4u ng=4  as=1.16p  ad=1.16p  ps=8.6u   pd=8.6u
XMW2    TB2  T2   VSS  VSS  sg13_hv_nmos w=8u   l=0.45u ng=4  as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMB3    Q5C  TG   TB3  VSS  sg13_hv_nmos w=8u   l=4u ng=8  as=2.32p  ad=2.32p  ps=16.6u  pd=16.6u
XMW3    TB3  T3   VSS  VSS  sg13_hv_nmos w=16u  l=0.45u ng=8  as=4.64p ad=4.64p ps=32.6u pd=32.6u
XMB4    Q5C  TG   TB4  VSS  sg13_hv_nmos w=16u  l=4u ng=16 as=4.64p  ad=4.64p  ps=32.6u  pd=32.6u
XMW4    TB4  T4   VSS  VSS  sg13_hv_nmos w=32u  l=0.45u ng=16 as=9.28p ad=9.28p ps=64.6u pd=64.6u
XMB5    Q5C  TG   TB5  VSS  sg13_hv_nmos w=32u  l=4u ng=32 as=9.28p  ad=9.28p  ps=64.6u  pd=64.6u
XMW5    TB5  T5   VSS  VSS  sg13_hv_nmos w=64u  l=0.45u ng=32 as=18.6p ad=18.6p ps=128.6u pd=128.6u

.ends ishrms_squarer
