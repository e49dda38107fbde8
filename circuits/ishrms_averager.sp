* ---------------------------------------------------------------------------
* ishrms_averager.sp : log-domain averaging mirror on C_AV
* ---------------------------------------------------------------------------
* Q6 on C_AV gives tau = C_AV V_T / I_SQ, 55 ns at full scale with 60 pF.
* Sixteen units carry 1.8 uA each at full scale (tt table: fT 2.3 GHz,
* Cbe 2.8 fF), far above the 20 MHz that the loop needs.
* C_AV is twelve 5 pF cap_cmim, each under the 5625 um2 limit of one device.
* 66 pF at wcs keeps tau under 95 ns at the lowest I_B of the ranges.
* Q7 mirrors the mean and a PMOS pair turns its sink into a source for the rooter.

.subckt ishrms_averager AV IAV VDD VSS VCASN

* ---------------------------------------------------------------- Q6 diode and C_AV
XQ6_0    AV   AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ6_1    AV   AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ6_2    AV   AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ6_3    AV   AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ6_4    AV   AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ6_5    AV   AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ6_6    AV   AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ6_7    AV   AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ6_8    AV   AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ6_9    AV   AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ6_10   AV   AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ6_11   AV   AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ6_12   AV   AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ6_13   AV   AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ6_14   AV   AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ6_15   AV   AV   VSS  VSS  npn13G2 Nx=1 selft=0
XCAV_0   AV   VSS            cap_cmim     w=57.7u l=57.7u
XCAV_1   AV   VSS            cap_cmim     w=57.7u l=57.7u
XCAV_2   AV   VSS            cap_cmim     w=57.7u l=57.7u
XCAV_3   AV   VSS            cap_cmim     w=57.7u l=57.7u
XCAV_4   AV   VSS            cap_cmim     w=57.7u l=57.7u
XCAV_5   AV   VSS            cap_cmim     w=57.7u l=57.7u
XCAV_6   AV   VSS            cap_cmim     w=57.7u l=57.7u
XCAV_7   AV   VSS            cap_cmim     w=57.7u l=57.7u
XCAV_8   AV   VSS            cap_cmim     w=57.7u l=57.7u
XCAV_9   AV   VSS            cap_cmim     w=57.7u l=57.7u
XCAV_10  AV   VSS            cap_cmim     w=57.7u l=57.7u
XCAV_11  AV   VSS            cap_cmim     w=57.7u l=57.7u

* ---------------------------------------------------------------- Q7 and turn-around
* L = 2 um PMOS at 2.8 uA/um at full scale, gm/gds 420 (tt table)
XQ7_0    Q7C  AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ7_1    Q7C  AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ7_2    Q7C  AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ7_3    Q7C  AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ7_4    Q7C  AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ7_5    Q7C  AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ7_6    Q7C  AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ7_7    Q7C  AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ7_8    Q7C  AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ7_9    Q7C  AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ7_10   Q7C  AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ7_11   Q7C  AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ7_12   Q7C  AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ7_13   Q7C  AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ7_14   Q7C  AV   VSS  VSS  npn13G2 Nx=1 selft=0
XQ7_15   Q7C  AV   VSS  VSS  npn13G2 Nx=1 selft=0
XMC7     TD   VCASN Q7C VSS  sg13_hv_nmos w=2u   l=1u ng=1 as=0.58p ad=0.58p ps=4.6u  pd=4.6u
XMA1     TD   TD   VDD  VDD  sg13_hv_pmos w=10u  l=2u ng=1 as=2.9p  ad=2.9p  ps=20.6u pd=20.6u
XMA2     IAV  TD   VDD  VDD  sg13_hv_pmos w=10u  l=2u ng=1 as=2.9p  ad=2.9p  ps=20.6u pd=20.6u

.ends ishrms_averager
