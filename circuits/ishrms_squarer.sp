* ---------------------------------------------------------------------------
* ishrms_squarer.sp : translinear squarer, pedestal replica, trim
* ---------------------------------------------------------------------------
* The loop Q1 Q2 Q4 Q5 holds I_C1 I_C2 = I_C4 I_C5. Q1 carries I_B + I_IN and
* Q2 carries I_B - I_IN, both left over from the 2 I_B folds after the pair's
* collectors, and Q4 carries I_B, so Q5 sinks I_B - I_IN^2/I_B from AV.
* Q3 closes Q1 as a diode one V_BE up, so that Q2 can be stacked on Q1.
* The replica is the same pair, fold and loop at I_B/4 and equal density with
* no input. Its Q5 current, mirrored by four, sources the pedestal into AV.
* Loop devices are eight separate unit instances (two quads) because the kit
* draws each instance's area on its own. Eight keeps the X node above 4 GHz.

.subckt ishrms_squarer X K AV VDD VCOL VSS VB VBN VBP VBPC VCASN T0 T1 T2 T3 T4 T5

* ---------------------------------------------------------------- folds, 2 I_B per side
* 7.5 units, because at 1.5 V across them the folds run 7% above the
* mirror's diode while the pair's tail runs 3% below its own
XMFX    X    VBP  VDD  VDD  sg13_hv_pmos w=75u  l=1u ng=8 as=21.8p ad=21.8p ps=156u pd=156u
XMFK    K    VBP  VDD  VDD  sg13_hv_pmos w=75u  l=1u ng=8 as=21.8p ad=21.8p ps=156u pd=156u

* ---------------------------------------------------------------- Q1, diode by way of Q3 and Qc1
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
* 150 fF at K moves the Q1 loop's crossover below node A's pole
XCK     K    VSS            cap_cmim     w=10u  l=10u
XQ3_0    VCOL K    A    VSS  npn13G2 Nx=1 selft=0
XQ3_1    VCOL K    A    VSS  npn13G2 Nx=1 selft=0
XQ3_2    VCOL K    A    VSS  npn13G2 Nx=1 selft=0
XQ3_3    VCOL K    A    VSS  npn13G2 Nx=1 selft=0

* ---------------------------------------------------------------- Q2, stacked on Q1
XQ2_0    X    X    A    VSS  npn13G2 Nx=1 selft=0
XQ2_1    X    X    A    VSS  npn13G2 Nx=1 selft=0
XQ2_2    X    X    A    VSS  npn13G2 Nx=1 selft=0
XQ2_3    X    X    A    VSS  npn13G2 Nx=1 selft=0
XQ2_4    X    X    A    VSS  npn13G2 Nx=1 selft=0
XQ2_5    X    X    A    VSS  npn13G2 Nx=1 selft=0
XQ2_6    X    X    A    VSS  npn13G2 Nx=1 selft=0
XQ2_7    X    X    A    VSS  npn13G2 Nx=1 selft=0
* 225 uA keeps Q3 above 40 uA at the negative input peak
XMSA    A    VBN  VSS  VSS  sg13_hv_nmos w=45u  l=1u ng=9 as=13.1p ad=13.1p ps=93.6u pd=93.6u

* ---------------------------------------------------------------- Q4 at I_B, Q5 output
XQ4_0    VCOL X    Y    VSS  npn13G2 Nx=1 selft=0
XQ4_1    VCOL X    Y    VSS  npn13G2 Nx=1 selft=0
XQ4_2    VCOL X    Y    VSS  npn13G2 Nx=1 selft=0
XQ4_3    VCOL X    Y    VSS  npn13G2 Nx=1 selft=0
XQ4_4    VCOL X    Y    VSS  npn13G2 Nx=1 selft=0
XQ4_5    VCOL X    Y    VSS  npn13G2 Nx=1 selft=0
XQ4_6    VCOL X    Y    VSS  npn13G2 Nx=1 selft=0
XQ4_7    VCOL X    Y    VSS  npn13G2 Nx=1 selft=0
XMSY    Y    VBN  VSS  VSS  sg13_hv_nmos w=20u  l=1u ng=4 as=5.8p  ad=5.8p  ps=41.6u pd=41.6u
XQ5_0    AV   Y    VSS  VSS  npn13G2 Nx=1 selft=0
XQ5_1    AV   Y    VSS  VSS  npn13G2 Nx=1 selft=0
XQ5_2    AV   Y    VSS  VSS  npn13G2 Nx=1 selft=0
XQ5_3    AV   Y    VSS  VSS  npn13G2 Nx=1 selft=0
XQ5_4    AV   Y    VSS  VSS  npn13G2 Nx=1 selft=0
XQ5_5    AV   Y    VSS  VSS  npn13G2 Nx=1 selft=0
XQ5_6    AV   Y    VSS  VSS  npn13G2 Nx=1 selft=0
XQ5_7    AV   Y    VSS  VSS  npn13G2 Nx=1 selft=0

* ---------------------------------------------------------------- replica pair at zero input
* 160 kohm matches the main pair's base drop at a quarter of its base current
XRRP    VB   RIP  VSS       rppd         w=1u   l=30u b=19
XRRN    VB   RIN  VSS       rppd         w=1u   l=30u b=19
XQRP    RX   RIP  REP  VSS  npn13G2 Nx=1 selft=0
XQRN    RK   RIN  REN  VSS  npn13G2 Nx=1 selft=0
XRREP   REP  RTL  VSS       rsil         w=1u   l=34u b=19
XRREN   REN  RTL  VSS       rsil         w=1u   l=34u b=19
XMRT    RTL  VBN  VSS  VSS  sg13_hv_nmos w=10u  l=1u ng=2 as=2.9p  ad=2.9p  ps=21.6u pd=21.6u

* ---------------------------------------------------------------- replica folds and loop
XMRFX   RX   VBP  VDD  VDD  sg13_hv_pmos w=18.75u l=1u ng=2 as=5.4p ad=5.4p ps=38.7u pd=38.7u
XMRFK   RK   VBP  VDD  VDD  sg13_hv_pmos w=18.75u l=1u ng=2 as=5.4p ad=5.4p ps=38.7u pd=38.7u
XQR1_0   RC1  RA   VSS  VSS  npn13G2 Nx=1 selft=0
XQR1_1   RC1  RA   VSS  VSS  npn13G2 Nx=1 selft=0
XQRC1_0  RK   VB   RC1  VSS  npn13G2 Nx=1 selft=0
XCRK    RK   VSS            cap_cmim     w=5u   l=5u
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
XMRC    RD   VCASN RO  VSS  sg13_hv_nmos w=5u   l=1u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u
XMPDC   RD   VBPC RS   VDD  sg13_hv_pmos w=10u  l=1u ng=1 as=2.9p  ad=2.9p  ps=20.6u pd=20.6u
XMPD    RS   RD   VDD  VDD  sg13_hv_pmos w=10u  l=1u ng=1 as=2.9p  ad=2.9p  ps=20.6u pd=20.6u
XMPO_0  PS   RD   VDD  VDD  sg13_hv_pmos w=10u  l=1u ng=1 as=2.9p  ad=2.9p  ps=20.6u pd=20.6u
XMPO_1  PS   RD   VDD  VDD  sg13_hv_pmos w=10u  l=1u ng=1 as=2.9p  ad=2.9p  ps=20.6u pd=20.6u
XMPO_2  PS   RD   VDD  VDD  sg13_hv_pmos w=10u  l=1u ng=1 as=2.9p  ad=2.9p  ps=20.6u pd=20.6u
XMPO_3  PS   RD   VDD  VDD  sg13_hv_pmos w=10u  l=1u ng=1 as=2.9p  ad=2.9p  ps=20.6u pd=20.6u
XMPOC   AV   VBPC PS   VDD  sg13_hv_pmos w=40u  l=1u ng=4 as=11.6p ad=11.6p ps=82.4u pd=82.4u

* ---------------------------------------------------------------- trim, LSB 125 nA
* fixed 32 LSB source
XMTP    TS   VBP  VDD  VDD  sg13_hv_pmos w=1.6u l=1u ng=1 as=0.46p ad=0.46p ps=3.8u  pd=3.8u
XMTPC   AV   VBPC TS   VDD  sg13_hv_pmos w=1.6u l=1u ng=1 as=0.46p ad=0.46p ps=3.8u  pd=3.8u
* 4 uA reference for the sink array, cascoded like the fixed source so that
* code 32 nets to zero
XMTR    TR   VBP  VDD  VDD  sg13_hv_pmos w=1.6u l=1u ng=1 as=0.46p ad=0.46p ps=3.8u  pd=3.8u
XMTRC   TG   VBPC TR   VDD  sg13_hv_pmos w=1.6u l=1u ng=1 as=0.46p ad=0.46p ps=3.8u  pd=3.8u
XMTD    TG   TG   VSS  VSS  sg13_hv_nmos w=16u  l=4u ng=2 as=4.6p  ad=4.6p  ps=33.2u pd=33.2u
* binary sink, switches at VSS
XMB0    AV   TG   TB0  VSS  sg13_hv_nmos w=0.5u  l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMW0    TB0  T0   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMB1    AV   TG   TB1  VSS  sg13_hv_nmos w=1u    l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMW1    TB1  T1   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMB2    AV   TG   TB2  VSS  sg13_hv_nmos w=2u    l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMW2    TB2  T2   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMB3    AV   TG   TB3  VSS  sg13_hv_nmos w=4u    l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMW3    TB3  T3   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMB4    AV   TG   TB4  VSS  sg13_hv_nmos w=8u    l=4u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMW4    TB4  T4   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMB5    AV   TG   TB5  VSS  sg13_hv_nmos w=16u   l=4u ng=1 as=4.64p ad=4.64p ps=32.6u pd=32.6u
XMW5    TB5  T5   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u

* ---------------------------------------------------------------- wire load estimate
XWX     X    VSS            cparasitic   c=6f
XWK     K    VSS            cparasitic   c=6f
XWA     A    VSS            cparasitic   c=5f
XWY     Y    VSS            cparasitic   c=4f
XWC1    C1   VSS            cparasitic   c=3f
XWAV    AV   VSS            cparasitic   c=20f
XWRX    RX   VSS            cparasitic   c=3f
XWRK    RK   VSS            cparasitic   c=3f

.ends ishrms_squarer
