* ---------------------------------------------------------------------------
* ishrms_pair.sp : rsil-degenerated npn input pair
* ---------------------------------------------------------------------------
* Each side is four unit npn at 25 uA (tt table: fT 29.7 GHz, Cbe 3.1 fF,
* Cbc 1.8 fF). R_E of 1.2 kohm is 4.6 V_T at I_B. The tail of 2 I_B is eight
* unit NMOS from VBN (5 uA/um at L 1 um, gm/ID 6.3 at tt).
* R_E is rsil alone. An rhigh share that flattened the gain over temperature
* spread I_B from 85 to 145 uA over the corners, and the replica no longer
* held the pedestal there.

.subckt ishrms_pair INP INN CP CN VBN VSS RREF

* ---------------------------------------------------------------- positive side
XQP_0   CP   INP  EP   VSS  npn13G2 Nx=1 selft=0
XQP_1   CP   INP  EP   VSS  npn13G2 Nx=1 selft=0
XQP_2   CP   INP  EP   VSS  npn13G2 Nx=1 selft=0
XQP_3   CP   INP  EP   VSS  npn13G2 Nx=1 selft=0
XREP    EP   TAIL VSS       rsil         w=1u   l=34u b=4

* ---------------------------------------------------------------- negative side
XQN_0   CN   INN  EN   VSS  npn13G2 Nx=1 selft=0
XQN_1   CN   INN  EN   VSS  npn13G2 Nx=1 selft=0
XQN_2   CN   INN  EN   VSS  npn13G2 Nx=1 selft=0
XQN_3   CN   INN  EN   VSS  npn13G2 Nx=1 selft=0
XREN    EN   TAIL VSS       rsil         w=1u   l=34u b=4

* ---------------------------------------------------------------- tail
XMT     TAIL VBN  VSS  VSS  sg13_hv_nmos w=40u  l=1u ng=8 as=11.6p ad=11.6p ps=83.2u pd=83.2u

* ---------------------------------------------------------------- reference resistor
* Sixteen times R_E from the same 34 um segments, drawn beside XREP and XREN,
* so that I_B R_E follows V_REF alone.
XRREF   RREF VSS  VSS       rsil         w=1u   l=34u b=79

.ends ishrms_pair
