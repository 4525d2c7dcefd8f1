v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XOTA"
}
V {}
S {}
E {}
L 4 -80 -140 -80 140 {}
L 4 -80 -140 80 -20 {}
L 4 -80 140 80 20 {}
L 4 80 -20 80 20 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=VIP dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VIN dir=in}
B 5 82.5 -12.5 77.5 -7.5 {name=VOP dir=out}
B 5 82.5 7.5 77.5 12.5 {name=VON dir=out}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IBIAS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VCMO dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=PH1 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=PH1B dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=PH2 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=PH2B dir=in}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} -75 -135 0 0 0.2 0.2 {}
T {+} -72 -106 0 0 0.15 0.15 {}
T {-} -72 -86 0 0 0.15 0.15 {}
T {VOP} 70 -16 0 1 0.15 0.15 {}
T {VON} 70 4 0 1 0.15 0.15 {}
T {IBIAS} -72 -46 0 0 0.15 0.15 {}
T {VCMO} -72 -26 0 0 0.15 0.15 {}
T {PH1} -72 14 0 0 0.15 0.15 {}
T {PH1B} -72 34 0 0 0.15 0.15 {}
T {PH2} -72 54 0 0 0.15 0.15 {}
T {PH2B} -72 74 0 0 0.15 0.15 {}
T {VDD} 5 -130 0 0 0.15 0.15 {}
T {VSS} 5 120 0 0 0.15 0.15 {}
