* ---------------------------------------------------------------------------
* ishrms_atten.sp : capacitive input attenuator and base bias
* ---------------------------------------------------------------------------
* Series 0.43 pF over a 1.0 pF shunt gives about 1/3.4 with the pair's input.
* The driver sees under 0.3 pF per side.
* 40 kohm from VB puts the high-pass corner near 2.8 MHz.

.subckt ishrms_atten RFP RFN INP INN VB VSS

XCSP    RFP  INP            cap_cmim     w=17u  l=17u
XCPP    INP  VSS            cap_cmim     w=26u  l=26u
XRBP    VB   INP  VSS       rppd         w=1u   l=30u b=4

XCSN    RFN  INN            cap_cmim     w=17u  l=17u
XCPN    INN  VSS            cap_cmim     w=26u  l=26u
XRBN    VB   INN  VSS       rppd         w=1u   l=30u b=4

.ends ishrms_atten
