* kit stand-in: switches as resistors set by their gates, and a gate capacitance
.param vdd=1.2
.temp 27

* An sw switch keeps its initial off state through the operating point of a
* linear network, so each switch is a resistor whose value follows its gate.
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1 cgate=0
R1 d s r='V(g, b) > 0.6 ? 1 : 1e12'
C1 g b {cgate}
.ends

.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1 cgate=0
R1 d s r='V(b, g) > 0.6 ? 1 : 1e12'
C1 g b {cgate}
.ends
