v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XU1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
B 5 62.5 -102.5 57.5 -97.5 {name=B dir=inout}
B 5 -62.5 -102.5 -57.5 -97.5 {name=IN dir=inout}
B 5 -62.5 -82.5 -57.5 -77.5 {name=REFP dir=inout}
B 5 -62.5 -62.5 -57.5 -57.5 {name=REFN dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=PH1 dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=PH1B dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=PH2 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=PH2B dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=SEL dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} -40 100 0 0 0.2 0.2 {}
T {@name} -40 -115 0 0 0.2 0.2 {}
T {B} 55 -106 0 1 0.15 0.15 {}
T {IN} -55 -106 0 0 0.15 0.15 {}
T {REFP} -55 -86 0 0 0.15 0.15 {}
T {REFN} -55 -66 0 0 0.15 0.15 {}
T {PH1} -55 -46 0 0 0.15 0.15 {}
T {PH1B} -55 -26 0 0 0.15 0.15 {}
T {PH2} -55 -6 0 0 0.15 0.15 {}
T {PH2B} -55 14 0 0 0.15 0.15 {}
T {SEL} -55 34 0 0 0.15 0.15 {}
T {VDD} 5 -116 0 0 0.15 0.15 {}
T {VSS} 5 106 0 0 0.15 0.15 {}
