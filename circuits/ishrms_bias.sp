* ---------------------------------------------------------------------------
* ishrms_bias.sp : bandgap reference, I_R into R_REF, bias lines
* ---------------------------------------------------------------------------
* A current-mode bandgap makes V_REF = 0.24 V, flat over process and
* temperature. The reference amplifier holds RREF, sixteen times R_E in the
* pair, at V_REF, so I_R = V_REF/R_REF (12.4 uA at tt) follows rsil and
* I_B R_E stays at about 0.12 V. I_R itself is the VBP master's current, and
* every line of the block and of the chain is a copy of it. IREF biases the
* two amplifiers and the start-up alone, so the bandgap core is the only
* self-biased loop.
* Unit NMOS of the lines is 5u/1u at 25 uA (gm/ID 6.3 at tt, 6.7 at
* slow_cold), unit PMOS 10u/1u at 26.6 uA (gm/ID 4.6 at tt), both from the
* L = 1 um tables.
* VB doubles as the base line of the npn cascodes (two V_BE).
* VCOL is the collector rail, one V_BE plus 0.8 V.
* The chain's copies of I_R come from VBF, which carries no current until VB
* has charged at power-up (fold line below).

.subckt ishrms_bias VDD VSS IREF VBN VBF VBPC VB VCASN VCOL VCQ RREF

* ---------------------------------------------------------------- amplifier bias from IREF
* 100 uA at 5 uA/um. The L = 8 um copy gives 0.62 uA for the PMOS line VBI.
XMN0    IREF IREF VSS  VSS  sg13_hv_nmos w=20u  l=1u ng=4 as=5.8p  ad=5.8p  ps=41.2u pd=41.2u
XMNB    VBI  IREF VSS  VSS  sg13_hv_nmos w=1u   l=8u ng=1 as=0.29p ad=0.29p ps=2.6u  pd=2.6u
XMPB    VBI  VBI  VDD  VDD  sg13_hv_pmos w=4u   l=2u ng=1 as=1.16p ad=1.16p ps=8.6u  pd=8.6u

* ---------------------------------------------------------------- bandgap core
* 0.94 uA a branch, of which 0.36 uA is the PTAT part, V_T ln 8 across R0
* (150 kohm). R1A is ten segments longer than R1B. Below the diodes' knee
* the two branches are then two unequal resistors, A stands above B and the
* amplifier raises the current, so the core has no second operating point
* with the diodes off. With equal R1 it settled at 0.25 V on A and B with a
* quarter of its current. R0 and XROUT are set for a flat V_REF.
* PMOS at 0.12 uA/um (L = 4 um), gm/ID 9.4.
XMA     A    VBG  VDD  VDD  sg13_hv_pmos w=8u   l=4u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMB     B    VBG  VDD  VDD  sg13_hv_pmos w=8u   l=4u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XQA     A    A    VSS  VSS  npn13G2 Nx=1 selft=0
XR1A    A    VSS  VSS       rhigh        w=1u   l=10u b=75
XR0     B    B8   VSS       rhigh        w=1u   l=9.5u b=9
XQB_0   B8   B8   VSS  VSS  npn13G2 Nx=1 selft=0
XQB_1   B8   B8   VSS  VSS  npn13G2 Nx=1 selft=0
XQB_2   B8   B8   VSS  VSS  npn13G2 Nx=1 selft=0
XQB_3   B8   B8   VSS  VSS  npn13G2 Nx=1 selft=0
XQB_4   B8   B8   VSS  VSS  npn13G2 Nx=1 selft=0
XQB_5   B8   B8   VSS  VSS  npn13G2 Nx=1 selft=0
XQB_6   B8   B8   VSS  VSS  npn13G2 Nx=1 selft=0
XQB_7   B8   B8   VSS  VSS  npn13G2 Nx=1 selft=0
XR1B    B    VSS  VSS       rhigh        w=1u   l=10u b=68

* ---------------------------------------------------------------- bandgap amplifier
* PMOS inputs, because A and B sit at 0.58 to 0.72 V. Input pair in weak
* inversion (gm/ID 17.7), loads at gm/ID 12.6. XMD1 matches the loads' density
* and drives the gate line through a quarter-width diode.
* 2.7 pF behind 140 kohm sets the dominant pole near 0.5 kHz and a zero near
* 0.4 MHz, below the crossover of about 0.7 to 1.2 MHz. With half the
* capacitance the extracted block kept only 44 degrees at slow_cold, because
* its wiring brings the gate line and core poles down to a few MHz.
XMT1    T1   VBI  VDD  VDD  sg13_hv_pmos w=4u   l=2u ng=1 as=1.16p ad=1.16p ps=8.6u  pd=8.6u
XMI1A   D1   A    T1   VDD  sg13_hv_pmos w=8u   l=2u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMI1B   G1   B    T1   VDD  sg13_hv_pmos w=8u   l=2u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XML1D   D1   D1   VSS  VSS  sg13_hv_nmos w=2u   l=4u ng=1 as=0.58p ad=0.58p ps=4.6u  pd=4.6u
XML1O   G1   D1   VSS  VSS  sg13_hv_nmos w=2u   l=4u ng=1 as=0.58p ad=0.58p ps=4.6u  pd=4.6u
XRZ1    G1   GZ   VSS       rhigh        w=1u   l=10u b=8
XCG1A   GZ   VSS            cap_cmim     w=30u  l=30u
XCG1B   GZ   VSS            cap_cmim     w=30u  l=30u
XMD1    VBG  G1   VSS  VSS  sg13_hv_nmos w=2u   l=4u ng=1 as=0.58p ad=0.58p ps=4.6u  pd=4.6u
XMPD    VBG  VBG  VDD  VDD  sg13_hv_pmos w=2u   l=4u ng=1 as=0.58p ad=0.58p ps=4.6u  pd=4.6u

* ---------------------------------------------------------------- start-up
* A copy of the core current against a 0.14 uA sink from IREF. Under about
* 15% of its current ST falls and XMS1 lifts G1 with at most 1.25 uA from
* XMSB. Running, ST sits within 15 mV of VDD and XMS1 carries femtoamperes.
XMSC    ST   VBG  VDD  VDD  sg13_hv_pmos w=8u   l=4u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMSI    ST   IREF VSS  VSS  sg13_hv_nmos w=0.5u l=16u ng=1 as=0.15p ad=0.15p ps=1.6u  pd=1.6u
XMSB    SK   VBI  VDD  VDD  sg13_hv_pmos w=8u   l=2u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMS1    G1   ST   SK   VDD  sg13_hv_pmos w=1u   l=1u ng=1 as=0.29p ad=0.29p ps=2.6u  pd=2.6u

* ---------------------------------------------------------------- V_REF
* A third core branch into the same rhigh, 0.2385 V at 0.94 uA
XMO     VREF VBG  VDD  VDD  sg13_hv_pmos w=8u   l=4u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XROUT   VREF VSS  VSS       rhigh        w=1u   l=10.35u b=14
XCREF   VREF VSS            cap_cmim     w=20u  l=20u

* ---------------------------------------------------------------- reference amplifier
* One PMOS-input stage at the bandgap amplifier's densities, then a PMOS
* follower on its own well, which lifts O2 (near 0.3 V) by one V_GS to the
* gate of XMR. A loop gain of about 100 is enough, and Newton's method in
* the chain's supply sweep copes with it better than with the 7e4 of a
* second gain stage. RREF stands 1.5 mV above V_REF from the gain, and XROUT
* takes it out. 0.6 pF at O2 is the dominant pole.
XMT2    T2   VBI  VDD  VDD  sg13_hv_pmos w=4u   l=2u ng=1 as=1.16p ad=1.16p ps=8.6u  pd=8.6u
XMI2V   D2   VREF T2   VDD  sg13_hv_pmos w=8u   l=2u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMI2R   O2   RREF T2   VDD  sg13_hv_pmos w=8u   l=2u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XML2D   D2   D2   VSS  VSS  sg13_hv_nmos w=2u   l=4u ng=1 as=0.58p ad=0.58p ps=4.6u  pd=4.6u
XML2O   O2   D2   VSS  VSS  sg13_hv_nmos w=2u   l=4u ng=1 as=0.58p ad=0.58p ps=4.6u  pd=4.6u
XCO2    O2   VSS            cap_cmim     w=20u  l=20u
XMLB    GR   VBI  VDD  VDD  sg13_hv_pmos w=4u   l=2u ng=1 as=1.16p ad=1.16p ps=8.6u  pd=8.6u
XMLS    VSS  O2   GR   GR   sg13_hv_pmos w=4u   l=2u ng=1 as=1.16p ad=1.16p ps=8.6u  pd=8.6u

* ---------------------------------------------------------------- I_R into R_REF and the pmos master
* XMR follows at 1.24 uA/um, gm/ID 11. Its drain is the VBP diode, so the
* diode carries I_R and nothing of the diode's load reaches the loop.
* The diode runs at 2.66 uA/um, the density that the 10 um master had
* with its old NMOS feed, so that every VBP copy keeps its current.
XMR     VBP  GR   RREF VSS  sg13_hv_nmos w=10u  l=1u ng=1 as=2.9p  ad=2.9p  ps=20.6u pd=20.6u
XMP1    VBP  VBP  VDD  VDD  sg13_hv_pmos w=4.65u l=1u ng=1 as=1.35p ad=1.35p ps=9.9u  pd=9.9u
XCP     VDD  VBP            cap_cmim     w=20u  l=20u

* ---------------------------------------------------------------- fold line
* The folds, the collector rail and the NMOS master take VBF. A fold that
* ran before VB, the pair's tail and Q1's cascode could sink its current
* lifted X and K 1.8 V above the pair's emitters at power-up, and a rail
* that ran before the folds stood across followers whose emitters were
* still down.
* VR is VB's stack at a ninth of its density and charges in nanoseconds,
* while VB needs about a microsecond for its 4 pF. The tail, a copy of I_R,
* moves from XMCR to XMCB and so into the VBF diode as VB comes within
* 0.1 V of VR. Settled, XMCB takes 99% of it.
XMPR    VR   VBP  VDD  VDD  sg13_hv_pmos w=1u   l=8u ng=1 as=0.29p ad=0.29p ps=2.6u  pd=2.6u
XQV1_0  VR   VR   NV   VSS  npn13G2 Nx=1 selft=0
XQV0_0  NV   NV   VSS  VSS  npn13G2 Nx=1 selft=0
XMPT    TT   VBP  VDD  VDD  sg13_hv_pmos w=1u   l=1u ng=1 as=0.29p ad=0.29p ps=2.6u  pd=2.6u
XMNT    TT   TT   VSS  VSS  sg13_hv_nmos w=1u   l=1u ng=1 as=0.29p ad=0.29p ps=2.6u  pd=2.6u
XMCT    CS   TT   VSS  VSS  sg13_hv_nmos w=1u   l=1u ng=1 as=0.29p ad=0.29p ps=2.6u  pd=2.6u
XMCB    VBF  VB   CS   VSS  sg13_hv_nmos w=8u   l=1u ng=2 as=2.32p ad=2.32p ps=17.2u pd=17.2u
XMCR    CE   VR   CS   VSS  sg13_hv_nmos w=2u   l=1u ng=1 as=0.58p ad=0.58p ps=4.6u  pd=4.6u
* 32 times XMCR's current into VB charges it in 0.1 us and holds it up
* against the base currents of the lines coming up. Settled, under 1 uA.
XMCQ    CE   CE   VDD  VDD  sg13_hv_pmos w=1u   l=1u ng=1 as=0.29p ad=0.29p ps=2.6u  pd=2.6u
XMCN    VB   CE   VDD  VDD  sg13_hv_pmos w=32u  l=1u ng=4 as=9.28p ad=9.28p ps=64.6u pd=64.6u
* 0.96 um, because a 1 um diode ran 4% below the VBP diode's density
XMPF    VBF  VBF  VDD  VDD  sg13_hv_pmos w=0.96u l=1u ng=1 as=0.28p ad=0.28p ps=2.5u  pd=2.5u
XCPF    VDD  VBF            cap_cmim     w=20u  l=20u

* ---------------------------------------------------------------- nmos master
* One 5 um finger like the tail's, at 25 uA. Narrower fingers run up to 58%
* denser at the same V_GS. XMPN is 9.24 um, not 10 um, so that with XMPK's
* 0.3 uA a fold over the pair's tail keeps the ratio of the IREF mirrors
* (1.016 at tt), whose NMOS feed ran about 7% high through its drain voltage.
XMPN    VBD  VBF  VDD  VDD  sg13_hv_pmos w=9.24u l=1u ng=1 as=2.68p ad=2.68p ps=19.1u pd=19.1u
* XMPK holds the NMOS lines at their threshold while VBF is off, so that
* they come up with the folds and not a few hundred ns after them
XMPK    VBD  VBP  VDD  VDD  sg13_hv_pmos w=1u   l=8u ng=1 as=0.29p ad=0.29p ps=2.6u  pd=2.6u
XMNN    VBD  VBD  VSS  VSS  sg13_hv_nmos w=5u   l=1u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u
XRF     VBD  VBN  VSS       rppd         w=1u   l=15u b=4
XCF     VBN  VSS            cap_cmim     w=20u  l=20u

* ---------------------------------------------------------------- pmos cascode line
* quarter-width diode sets about 0.3 V across the mirror devices
XMN2    VBPC VBN  VSS  VSS  sg13_hv_nmos w=2u   l=1u ng=1 as=0.58p ad=0.58p ps=4.6u  pd=4.6u
XMP2    VBPC VBPC VDD  VDD  sg13_hv_pmos w=1u   l=1u ng=1 as=0.29p ad=0.29p ps=2.6u  pd=2.6u

* ---------------------------------------------------------------- pair base and npn cascode line
XMP3    VB   VBP  VDD  VDD  sg13_hv_pmos w=4u   l=1u ng=1 as=1.16p ad=1.16p ps=8.6u  pd=8.6u
XQB1_0  VB   VB   NB1  VSS  npn13G2 Nx=1 selft=0
XQB1_1  VB   VB   NB1  VSS  npn13G2 Nx=1 selft=0
XQB1_2  VB   VB   NB1  VSS  npn13G2 Nx=1 selft=0
XQB1_3  VB   VB   NB1  VSS  npn13G2 Nx=1 selft=0
XQB0_0  NB1  NB1  VSS  VSS  npn13G2 Nx=1 selft=0
XQB0_1  NB1  NB1  VSS  VSS  npn13G2 Nx=1 selft=0
XQB0_2  NB1  NB1  VSS  VSS  npn13G2 Nx=1 selft=0
XQB0_3  NB1  NB1  VSS  VSS  npn13G2 Nx=1 selft=0
XCB     VB   VSS            cap_cmim     w=30u  l=30u

* ---------------------------------------------------------------- nmos cascode line
* one V_BE plus one V_GS keeps a cascoded collector near one V_BE
XMP4    VCASN VBP VDD  VDD  sg13_hv_pmos w=4u   l=1u ng=1 as=1.16p ad=1.16p ps=8.6u  pd=8.6u
XMN4    VCASN VCASN NC1 VSS sg13_hv_nmos w=20u  l=1u ng=4 as=5.8p  ad=5.8p  ps=41.2u pd=41.2u
XQC_0   NC1  NC1  VSS  VSS  npn13G2 Nx=1 selft=0
XQC_1   NC1  NC1  VSS  VSS  npn13G2 Nx=1 selft=0
XCC     VCASN VSS           cap_cmim     w=20u  l=20u

* ---------------------------------------------------------------- collector rail
XMP5    VGCOL VBF VDD  VDD  sg13_hv_pmos w=4u   l=1u ng=1 as=1.16p ad=1.16p ps=8.6u  pd=8.6u
XMN5    VGCOL VGCOL NG2 VSS sg13_hv_nmos w=2u   l=1u ng=1 as=0.58p ad=0.58p ps=4.6u  pd=4.6u
XRG     NG2  NG1  VSS       rppd         w=1u   l=77u b=3
XQG_0   NG1  NG1  VSS  VSS  npn13G2 Nx=1 selft=0
XCG     VGCOL VSS           cap_cmim     w=20u  l=20u
XMF     VDD  VGCOL VCOL VSS sg13_hv_nmos w=80u  l=1u ng=16 as=23.2p ad=23.2p ps=166u pd=166u
XCL     VCOL VSS            cap_cmim     w=40u  l=40u

* ---------------------------------------------------------------- Q5 cascode line
* 10 uA through 32 kohm holds the diode's source near 0.36 V. The Q5 and QR5
* cascodes run at a slightly higher density (0.5 against 0.68 uA/um, gm/ID
* 14.8 and 13.1), so their sources sit at 0.30 to 0.38 V over the corners.
XMP6    VCQ  VBP  VDD  VDD  sg13_hv_pmos w=4u   l=1u ng=1 as=1.16p ad=1.16p ps=8.6u  pd=8.6u
XMN6    VCQ  VCQ  NQ   VSS  sg13_hv_nmos w=20u  l=1u ng=2 as=5.8p  ad=5.8p  ps=40.6u pd=40.6u
XRQ     NQ   VSS  VSS       rppd         w=1u   l=31u b=3
XCQ     VCQ  VSS            cap_cmim     w=20u  l=20u

.ends ishrms_bias
