v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One DAC slice: bit D drives the positive-side unit through its inverse DB and the negative-side unit directly} 0 -300 0 0 0.3 0.3 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=D}
C {iopin.sym} 0 -220 0 0 {name=p2 lab=BP}
C {iopin.sym} 0 -200 0 0 {name=p3 lab=BN}
C {iopin.sym} 0 -180 0 0 {name=p4 lab=INP}
C {iopin.sym} 0 -160 0 0 {name=p5 lab=INN}
C {iopin.sym} 100 -240 0 0 {name=p6 lab=REFP}
C {iopin.sym} 100 -220 0 0 {name=p7 lab=REFN}
C {ipin.sym} 100 -200 0 0 {name=p8 lab=PH1}
C {ipin.sym} 100 -180 0 0 {name=p9 lab=PH1B}
C {ipin.sym} 100 -160 0 0 {name=p10 lab=PH2}
C {ipin.sym} 200 -240 0 0 {name=p11 lab=PH2B}
C {iopin.sym} 200 -220 0 0 {name=p12 lab=VDD}
C {iopin.sym} 200 -200 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MI1 l="tcleval([set p_inv_n_l]u)" w="tcleval([set p_inv_n_w]u)" ng="tcleval($p_inv_n_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=DB}
C {lab_pin.sym} 80 100 0 0 {name=l1 lab=D}
C {lab_pin.sym} 120 130 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MI2 l="tcleval([set p_inv_p_l]u)" w="tcleval([set p_inv_p_w]u)" ng="tcleval($p_inv_p_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=DB}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=D}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=l1 lab=VDD}
C {dac_unit.sym} 400 50 0 0 {name=XUP}
C {lab_pin.sym} 460 -50 0 1 {name=l1 lab=BP}
C {lab_pin.sym} 340 -50 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 340 -30 0 0 {name=l1 lab=REFP}
C {lab_pin.sym} 340 -10 0 0 {name=l1 lab=REFN}
C {lab_pin.sym} 340 10 0 0 {name=l1 lab=PH1}
C {lab_pin.sym} 340 30 0 0 {name=l1 lab=PH1B}
C {lab_pin.sym} 340 50 0 0 {name=l1 lab=PH2}
C {lab_pin.sym} 340 70 0 0 {name=l1 lab=PH2B}
C {lab_pin.sym} 340 90 0 0 {name=l1 lab=DB}
C {lab_pin.sym} 400 -70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 400 170 0 0 {name=l1 lab=VSS}
C {dac_unit.sym} 700 50 0 0 {name=XUN}
C {lab_pin.sym} 760 -50 0 1 {name=l1 lab=BN}
C {lab_pin.sym} 640 -50 0 0 {name=l1 lab=INN}
C {lab_pin.sym} 640 -30 0 0 {name=l1 lab=REFP}
C {lab_pin.sym} 640 -10 0 0 {name=l1 lab=REFN}
C {lab_pin.sym} 640 10 0 0 {name=l1 lab=PH1}
C {lab_pin.sym} 640 30 0 0 {name=l1 lab=PH1B}
C {lab_pin.sym} 640 50 0 0 {name=l1 lab=PH2}
C {lab_pin.sym} 640 70 0 0 {name=l1 lab=PH2B}
C {lab_pin.sym} 640 90 0 0 {name=l1 lab=D}
C {lab_pin.sym} 700 -70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 700 170 0 0 {name=l1 lab=VSS}
