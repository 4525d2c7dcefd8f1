* integrator1 stand-in: an ideal OTA of gain a0 with a feedback factor of 1/2
.param a0=1000
.param rout=1e6

.subckt integrator1 VDD VSS INP INN OUTP OUTN REFP REFN VCMI VCMO IBIAS D6 D5 D4 D3 D2 D1 D0
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
XOTA XP XN OUTN OUTP VCMO ota
CIP XP OUTP 1p
CIN XN OUTN 1p
CSP XP VSS 1p
CSN XN VSS 1p
RBIAS IBIAS VSS 10k
.ends

.subckt ota VIP VIN VOP VON VCMO
GP VON VCMO VIP VIN {a0/(2*rout)}
GN VOP VCMO VIN VIP {a0/(2*rout)}
RP VON VCMO {rout}
RN VOP VCMO {rout}
.ends
