* ---------------------------------------------------------------------------
* ishrms_chain.sp : analog chain of the detector
* ---------------------------------------------------------------------------

.subckt ishrms_chain RFP RFN IREF IOUT VDD VDDD VSS T0 T1 T2 T3 T4 T5
XBIAS   VDD VSS IREF VBN VBF VBPC VB VCASN VCOL VCQ RREF          ishrms_bias
XATT    RFP RFN INP INN VB VSS                                    ishrms_atten
XPAIR   INP INN CP CN VBN VSS RREF                                ishrms_pair
XCORE   CP CN IOUT VDD VDDD VCOL VSS VB VBN VBF VBPC VCASN VCQ T0 T1 T2 T3 T4 T5  ishrms_core
.ends ishrms_chain
