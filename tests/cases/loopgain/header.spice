* kit stand-in: switches as fixed resistors
.param vdd=1.2
.temp 27

.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1
R1 d s 1k
.ends

.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1
R1 d s 1k
.ends
