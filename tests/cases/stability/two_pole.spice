* integrator1 stand-in: a two-pole OTA, Cs and a load switched in by PH2, a capacitive CMFB
.param a1=100
.param a2=10
.param acm=100
.param r1=1e6
.param c1=1e-12
* the tests set r2 for the phase margin of each case
.param r2=348
.param c2=1e-12
.param ci=1e-12
.param cs=1e-12
.param cl=2e-12
.param csense=2e-13
.param cground=2e-13
.param cin=5e-13
.param ccm=1e-13

.subckt integrator1 VDD VSS INP INN OUTP OUTN REFP REFN VCMI VCMO IBIAS D6 D5 D4 D3 D2 D1 D0
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
XOTA XP XN OUTN OUTP VCMO CMFB VCR ota
CIP XP OUTP {ci}
CIN XN OUTN {ci}
XSP XP PH2 SP VSS sg13_lv_nmos
XSN XN PH2 SN VSS sg13_lv_nmos
CSP SP VSS {cs}
CSN SN VSS {cs}
XLP OUTP PH2 LP VSS sg13_lv_nmos
XLN OUTN PH2 LN VSS sg13_lv_nmos
CLP LP VSS {cl}
CLN LN VSS {cl}
CCP OUTP CMFB {csense}
CCN OUTN CMFB {csense}
CCG CMFB VSS {cground}
RVCR VCR VCMO 1k
RBIAS IBIAS VSS 10k
.ends

.subckt ota VIP VIN VOP VON VCMO VCM VREF
* FIRST STAGE AND CMFB INPUT
G1P AP VCMO VIP VIN {a1/(2*r1)}
G1N AN VCMO VIN VIP {a1/(2*r1)}
GCP VCMO AP VCM VREF {acm/r1}
GCN VCMO AN VCM VREF {acm/r1}
R1P AP VCMO {r1}
R1N AN VCMO {r1}
C1P AP 0 {c1}
C1N AN 0 {c1}

* SECOND STAGE
G2P VOP VCMO AP VCMO {a2/r2}
G2N VON VCMO AN VCMO {a2/r2}
R2P VOP VCMO {r2}
R2N VON VCMO {r2}
C2P VOP 0 {c2}
C2N VON 0 {c2}

* GATE CAPACITANCE ON THE BROKEN NETS
XGIP 0 VIP 0 0 sg13_lv_nmos cgate={cin}
XGIN 0 VIN 0 0 sg13_lv_nmos cgate={cin}
XGC 0 VCM 0 0 sg13_lv_nmos cgate={ccm}
.ends
