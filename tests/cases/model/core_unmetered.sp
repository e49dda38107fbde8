* core whose squarer does not drive AV, for the ammeter insertion test
.subckt ishrms_core X K IOUT VDD VDDD VCOL VSS VB VBN VBF VBPC VCASN VCQ T0 T1 T2 T3 T4 T5
XSQ   X K AQ VDD VDDD VCOL VSS VB VBN VBF VBPC VCQ T0 T1 T2 T3 T4 T5  ishrms_squarer
XAV   AV IAV VDD VSS VCASN                                        ishrms_averager
XRT   IAV IOUT VDD VCOL VSS VB VBN VBF VBPC                        ishrms_rooter
.ends ishrms_core
