* ---------------------------------------------------------------------------
* ishrms_bias.sp : reference mirror and bias lines
* ---------------------------------------------------------------------------
* Unit NMOS is 5u/1u at 25 uA (gm/ID 6.3 at tt, 6.7 at slow_cold), unit PMOS
* 10u/1u at 25 uA (gm/ID 4.7 at tt), both from the L = 1 um tables.
* VB doubles as the base line of the npn cascodes (two V_BE).
* VCOL is the collector rail, one V_BE plus 0.8 V, so that a collector on it
* stays under 1.4 V even when its emitter node collapses.

.subckt ishrms_bias VDD VSS IREF VBN VBP VBPC VB VCASN VCOL VCQ

* ---------------------------------------------------------------- reference
XMN0    IREF IREF VSS  VSS  sg13_hv_nmos w=20u  l=1u ng=4 as=5.8p  ad=5.8p  ps=41.2u pd=41.2u
XRF     IREF VBN  VSS       rppd         w=1u   l=15u b=4
XCF     VBN  VSS            cap_cmim     w=20u  l=20u

* ---------------------------------------------------------------- pmos master
XMN1    VBP  VBN  VSS  VSS  sg13_hv_nmos w=5u   l=1u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u
XMP1    VBP  VBP  VDD  VDD  sg13_hv_pmos w=10u  l=1u ng=1 as=2.9p  ad=2.9p  ps=20.6u pd=20.6u
XCP     VDD  VBP            cap_cmim     w=20u  l=20u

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
XMP5    VGCOL VBP VDD  VDD  sg13_hv_pmos w=4u   l=1u ng=1 as=1.16p ad=1.16p ps=8.6u  pd=8.6u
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
