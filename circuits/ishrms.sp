* ---------------------------------------------------------------------------
* ishrms.sp : true-RMS detector top level with trim register
* ---------------------------------------------------------------------------
* The analog instances keep the names of ishrms_chain, so that benches probe
* the same nets in both. ishrms_trim is the flow's gate-level netlist on the
* kit's standard cells (make logic).

.subckt ishrms RFP RFN IREF IOUT VDD VDDD VSS D0 D1 D2 D3 D4 D5 LOAD RESETN
XBIAS   VDD VSS IREF VBN VBF VBPC VB VCASN VCOL VCQ RREF          ishrms_bias
XATT    RFP RFN INP INN VB VSS                                    ishrms_atten
XPAIR   INP INN CP CN VBN VSS RREF                                ishrms_pair
XCORE   CP CN IOUT VDD VDDD VCOL VSS VB VBN VBF VBPC VCASN VCQ T0 T1 T2 T3 T4 T5  ishrms_core
XTRIM   RESETN LOAD D0 D1 D2 D3 D4 D5 T0 T1 T2 T3 T4 T5 VDDD VSS  ishrms_trim
.ends ishrms
