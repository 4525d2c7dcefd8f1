v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input sampling switch (phase 1) and the two reference paths (phase 2), each path gated by PH2 and selected by SEL} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=B}
C {iopin.sym} 0 -100 0 0 {name=p2 lab=IN}
C {iopin.sym} 0 -80 0 0 {name=p3 lab=REFP}
C {iopin.sym} 0 -60 0 0 {name=p4 lab=REFN}
C {ipin.sym} 100 -120 0 0 {name=p5 lab=PH1}
C {ipin.sym} 100 -100 0 0 {name=p6 lab=PH1B}
C {ipin.sym} 100 -80 0 0 {name=p7 lab=PH2}
C {ipin.sym} 100 -60 0 0 {name=p8 lab=PH2B}
C {ipin.sym} 200 -120 0 0 {name=p9 lab=SEL}
C {iopin.sym} 200 -100 0 0 {name=p10 lab=VDD}
C {iopin.sym} 200 -80 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MU1 l="tcleval([set p_sw_in_n_l]u)" w="tcleval([set p_sw_in_n_w]u)" ng="tcleval($p_sw_in_n_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=B}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=PH1}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=IN}
C {lab_pin.sym} 120 0 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MU2 l="tcleval([set p_sw_in_p_l]u)" w="tcleval([set p_sw_in_p_w]u)" ng="tcleval($p_sw_in_p_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l1 lab=B}
C {lab_pin.sym} 280 0 0 0 {name=l1 lab=PH1B}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=IN}
C {lab_pin.sym} 320 0 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MU3 l="tcleval([set p_sw_ref_p_l]u)" w="tcleval([set p_sw_ref_p_w]u)" ng="tcleval($p_sw_ref_p_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l1 lab=MP}
C {lab_pin.sym} 80 200 0 0 {name=l1 lab=PH2B}
C {lab_pin.sym} 120 170 0 1 {name=l1 lab=B}
C {lab_pin.sym} 120 200 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MU4 l="tcleval([set p_sw_ref_p_l]u)" w="tcleval([set p_sw_ref_p_w]u)" ng="tcleval($p_sw_ref_p_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l1 lab=REFP}
C {lab_pin.sym} 280 200 0 0 {name=l1 lab=SEL}
C {lab_pin.sym} 320 170 0 1 {name=l1 lab=MP}
C {lab_pin.sym} 320 200 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MU5 l="tcleval([set p_sw_ref_n_l]u)" w="tcleval([set p_sw_ref_n_w]u)" ng="tcleval($p_sw_ref_n_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l1 lab=MN}
C {lab_pin.sym} 480 200 0 0 {name=l1 lab=PH2}
C {lab_pin.sym} 520 230 0 1 {name=l1 lab=B}
C {lab_pin.sym} 520 200 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MU6 l="tcleval([set p_sw_ref_n_l]u)" w="tcleval([set p_sw_ref_n_w]u)" ng="tcleval($p_sw_ref_n_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l1 lab=REFN}
C {lab_pin.sym} 680 200 0 0 {name=l1 lab=SEL}
C {lab_pin.sym} 720 230 0 1 {name=l1 lab=MN}
C {lab_pin.sym} 720 200 0 1 {name=l1 lab=VSS}
