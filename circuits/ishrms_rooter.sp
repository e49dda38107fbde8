* ---------------------------------------------------------------------------
* ishrms_rooter.sp : translinear square root and output mirror
* ---------------------------------------------------------------------------
* The loop Q8 Q9 Q10 Q11 holds I_AV I_B/4 = I_R^2. Q8 is closed as a diode by
* the follower Q8F so that Q9 can be stacked on it, and Q10 feeds Q11 so both
* carry I_R. The output mirror doubles I_R, so I_OUT = sqrt(I_AV I_B).
* Q10's cascode gate rides one V_BE and one V_GS above A8 and so follows the
* loop down when the input stops, keeping Q10 under 1.4 V.

.subckt ishrms_rooter IAV IOUT VDD VCOL VSS VB VBN VBF VBPC

* ---------------------------------------------------------------- Q8 and its follower
XQ8_0    C8   A8   VSS  VSS  npn13G2 Nx=1 selft=0
XQ8_1    C8   A8   VSS  VSS  npn13G2 Nx=1 selft=0
XQ8_2    C8   A8   VSS  VSS  npn13G2 Nx=1 selft=0
XQ8_3    C8   A8   VSS  VSS  npn13G2 Nx=1 selft=0
XQ8_4    C8   A8   VSS  VSS  npn13G2 Nx=1 selft=0
XQ8_5    C8   A8   VSS  VSS  npn13G2 Nx=1 selft=0
XQ8_6    C8   A8   VSS  VSS  npn13G2 Nx=1 selft=0
XQ8_7    C8   A8   VSS  VSS  npn13G2 Nx=1 selft=0
XQ8_8    C8   A8   VSS  VSS  npn13G2 Nx=1 selft=0
XQ8_9    C8   A8   VSS  VSS  npn13G2 Nx=1 selft=0
XQ8_10   C8   A8   VSS  VSS  npn13G2 Nx=1 selft=0
XQ8_11   C8   A8   VSS  VSS  npn13G2 Nx=1 selft=0
XQ8_12   C8   A8   VSS  VSS  npn13G2 Nx=1 selft=0
XQ8_13   C8   A8   VSS  VSS  npn13G2 Nx=1 selft=0
XQ8_14   C8   A8   VSS  VSS  npn13G2 Nx=1 selft=0
XQ8_15   C8   A8   VSS  VSS  npn13G2 Nx=1 selft=0
XQC8_0   IAV  VB   C8   VSS  npn13G2 Nx=1 selft=0
XQC8_1   IAV  VB   C8   VSS  npn13G2 Nx=1 selft=0
XQ8F_0   C8F  IAV  A8   VSS  npn13G2 Nx=1 selft=0
XQ8F_1   C8F  IAV  A8   VSS  npn13G2 Nx=1 selft=0
* Q8F's collector rides about 0.1 V above its base. From power-up IAV
* charges for tens of microseconds from the keep-alive alone, and Q8F's
* emitter stays down meanwhile, which left 1.41 V on Q8F with its collector
* on VCOL.
XMPGF    VGF  VBF  VDD  VDD  sg13_hv_pmos w=1u   l=4u ng=1 as=0.29p ad=0.29p ps=2.6u  pd=2.6u
XMFF     VSS  IAV  VGF  VDD  sg13_hv_pmos w=1u   l=1u ng=1 as=0.29p ad=0.29p ps=2.6u  pd=2.6u
XMC8F    VCOL VGF  C8F  VSS  sg13_hv_nmos w=10u  l=1u ng=2 as=2.9p  ad=2.9p  ps=21.6u pd=21.6u
* 2 pF makes IAV the dominant pole of the Q8 loop at every I_AV
* A keep-alive of some tens of nA keeps the loop from stalling when the
* averager is off. It adds a fraction of an LSB to the pedestal, which the
* trim takes out.
XMKA     IAV  VBF  VDD  VDD  sg13_hv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.9u pd=0.9u
XCK8     IAV  VSS            cap_cmim     w=36.5u l=36.5u
XMS8     A8   VBN  VSS  VSS  sg13_hv_nmos w=10u  l=1u ng=2 as=2.9p  ad=2.9p  ps=21.6u pd=21.6u

* ---------------------------------------------------------------- Q9 at I_B/4
* 1.6 uA a unit (tt table: fT 2.1 GHz, Cbe 2.8 fF)
XMP9     P9   VBF  VDD  VDD  sg13_hv_pmos w=10u  l=1u ng=1 as=2.9p  ad=2.9p  ps=20.6u pd=20.6u
XMP9C    X9   VBPC P9   VDD  sg13_hv_pmos w=10u  l=1u ng=1 as=2.9p  ad=2.9p  ps=20.6u pd=20.6u
XQ9_0    X9   X9   A8   VSS  npn13G2 Nx=1 selft=0
XQ9_1    X9   X9   A8   VSS  npn13G2 Nx=1 selft=0
XQ9_2    X9   X9   A8   VSS  npn13G2 Nx=1 selft=0
XQ9_3    X9   X9   A8   VSS  npn13G2 Nx=1 selft=0
XQ9_4    X9   X9   A8   VSS  npn13G2 Nx=1 selft=0
XQ9_5    X9   X9   A8   VSS  npn13G2 Nx=1 selft=0
XQ9_6    X9   X9   A8   VSS  npn13G2 Nx=1 selft=0
XQ9_7    X9   X9   A8   VSS  npn13G2 Nx=1 selft=0
XQ9_8    X9   X9   A8   VSS  npn13G2 Nx=1 selft=0
XQ9_9    X9   X9   A8   VSS  npn13G2 Nx=1 selft=0
XQ9_10   X9   X9   A8   VSS  npn13G2 Nx=1 selft=0
XQ9_11   X9   X9   A8   VSS  npn13G2 Nx=1 selft=0
XQ9_12   X9   X9   A8   VSS  npn13G2 Nx=1 selft=0
XQ9_13   X9   X9   A8   VSS  npn13G2 Nx=1 selft=0
XQ9_14   X9   X9   A8   VSS  npn13G2 Nx=1 selft=0
XQ9_15   X9   X9   A8   VSS  npn13G2 Nx=1 selft=0

* ---------------------------------------------------------------- Q10 and Q11 at I_R
XQ10_0   C10  X9   Y10  VSS  npn13G2 Nx=1 selft=0
XQ10_1   C10  X9   Y10  VSS  npn13G2 Nx=1 selft=0
XQ10_2   C10  X9   Y10  VSS  npn13G2 Nx=1 selft=0
XQ10_3   C10  X9   Y10  VSS  npn13G2 Nx=1 selft=0
XQ10_4   C10  X9   Y10  VSS  npn13G2 Nx=1 selft=0
XQ10_5   C10  X9   Y10  VSS  npn13G2 Nx=1 selft=0
XQ10_6   C10  X9   Y10  VSS  npn13G2 Nx=1 selft=0
XQ10_7   C10  X9   Y10  VSS  npn13G2 Nx=1 selft=0
XQ10_8   C10  X9   Y10  VSS  npn13G2 Nx=1 selft=0
XQ10_9   C10  X9   Y10  VSS  npn13G2 Nx=1 selft=0
XQ10_10  C10  X9   Y10  VSS  npn13G2 Nx=1 selft=0
XQ10_11  C10  X9   Y10  VSS  npn13G2 Nx=1 selft=0
XQ10_12  C10  X9   Y10  VSS  npn13G2 Nx=1 selft=0
XQ10_13  C10  X9   Y10  VSS  npn13G2 Nx=1 selft=0
XQ10_14  C10  X9   Y10  VSS  npn13G2 Nx=1 selft=0
XQ10_15  C10  X9   Y10  VSS  npn13G2 Nx=1 selft=0
XQ11_0   Y10  Y10  VSS  VSS  npn13G2 Nx=1 selft=0
XQ11_1   Y10  Y10  VSS  VSS  npn13G2 Nx=1 selft=0
XQ11_2   Y10  Y10  VSS  VSS  npn13G2 Nx=1 selft=0
XQ11_3   Y10  Y10  VSS  VSS  npn13G2 Nx=1 selft=0
XQ11_4   Y10  Y10  VSS  VSS  npn13G2 Nx=1 selft=0
XQ11_5   Y10  Y10  VSS  VSS  npn13G2 Nx=1 selft=0
XQ11_6   Y10  Y10  VSS  VSS  npn13G2 Nx=1 selft=0
XQ11_7   Y10  Y10  VSS  VSS  npn13G2 Nx=1 selft=0
XQ11_8   Y10  Y10  VSS  VSS  npn13G2 Nx=1 selft=0
XQ11_9   Y10  Y10  VSS  VSS  npn13G2 Nx=1 selft=0
XQ11_10  Y10  Y10  VSS  VSS  npn13G2 Nx=1 selft=0
XQ11_11  Y10  Y10  VSS  VSS  npn13G2 Nx=1 selft=0
XQ11_12  Y10  Y10  VSS  VSS  npn13G2 Nx=1 selft=0
XQ11_13  Y10  Y10  VSS  VSS  npn13G2 Nx=1 selft=0
XQ11_14  Y10  Y10  VSS  VSS  npn13G2 Nx=1 selft=0
XQ11_15  Y10  Y10  VSS  VSS  npn13G2 Nx=1 selft=0

* ---------------------------------------------------------------- Q10 cascode gate from A8
XMPG     VG10 VBF  VDD  VDD  sg13_hv_pmos w=4u   l=1u ng=1 as=1.16p ad=1.16p ps=8.6u  pd=8.6u
XMNG     VG10 VG10 NG10 VSS  sg13_hv_nmos w=5u   l=1u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u
XQG_0    NG10 NG10 A8   VSS  npn13G2 Nx=1 selft=0
XMC10    OD   VG10 C10  VSS  sg13_hv_nmos w=5u   l=1u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u

* ---------------------------------------------------------------- output mirror, gain two
* 2.6 uA/um at full scale, gm/ID 4.7 and gm/gds 410 (tt table, L = 1 um)
XMO1     OS1  OD   VDD  VDD  sg13_hv_pmos w=10u  l=1u ng=1 as=2.9p  ad=2.9p  ps=20.6u pd=20.6u
XMO1C    OD   VBPC OS1  VDD  sg13_hv_pmos w=10u  l=1u ng=1 as=2.9p  ad=2.9p  ps=20.6u pd=20.6u
XMO2_0   OS2  OD   VDD  VDD  sg13_hv_pmos w=10u  l=1u ng=1 as=2.9p  ad=2.9p  ps=20.6u pd=20.6u
XMO2_1   OS2  OD   VDD  VDD  sg13_hv_pmos w=10u  l=1u ng=1 as=2.9p  ad=2.9p  ps=20.6u pd=20.6u
XMO2C    IOUT VBPC OS2  VDD  sg13_hv_pmos w=20u  l=1u ng=2 as=5.8p  ad=5.8p  ps=41.2u pd=41.2u

.ends ishrms_rooter
