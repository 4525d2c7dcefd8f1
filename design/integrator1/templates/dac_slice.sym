v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XS1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 -60 140 60 140 {}
L 4 -60 -140 -60 140 {}
L 4 60 -140 60 140 {}
B 5 -62.5 -122.5 -57.5 -117.5 {name=D dir=in}
B 5 62.5 -122.5 57.5 -117.5 {name=BP dir=inout}
B 5 62.5 -102.5 57.5 -97.5 {name=BN dir=inout}
B 5 -62.5 -102.5 -57.5 -97.5 {name=INP dir=inout}
B 5 -62.5 -82.5 -57.5 -77.5 {name=INN dir=inout}
B 5 -62.5 -62.5 -57.5 -57.5 {name=REFP dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=REFN dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=PH1 dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=PH1B dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=PH2 dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=PH2B dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {@symname} -40 115 0 0 0.2 0.2 {}
T {@name} -40 -135 0 0 0.2 0.2 {}
T {D} -55 -126 0 0 0.15 0.15 {}
T {BP} 55 -126 0 1 0.15 0.15 {}
T {BN} 55 -106 0 1 0.15 0.15 {}
T {INP} -55 -106 0 0 0.15 0.15 {}
T {INN} -55 -86 0 0 0.15 0.15 {}
T {REFP} -55 -66 0 0 0.15 0.15 {}
T {REFN} -55 -46 0 0 0.15 0.15 {}
T {PH1} -55 -26 0 0 0.15 0.15 {}
T {PH1B} -55 -6 0 0 0.15 0.15 {}
T {PH2} -55 14 0 0 0.15 0.15 {}
T {PH2B} -55 34 0 0 0.15 0.15 {}
T {VDD} 5 -136 0 0 0.15 0.15 {}
T {VSS} 5 126 0 0 0.15 0.15 {}
