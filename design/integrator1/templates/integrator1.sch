v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integrator1: fully differential SC integrator, bottom-plate sampling, DAC merged into the 7 sampling units per side} 0 -700 0 0 0.4 0.4 {}
T {Phase 1: units sample INP/INN against VCMI. Phase 2: unit k goes to REFP or REFN by D(k), charge moves onto Ci.} 0 -660 0 0 0.3 0.3 {}
T {The OTA's VOP drives OUTN and its VON drives OUTP, so OUTP rises with INP.} 0 -630 0 0 0.3 0.3 {}
C {iopin.sym} 0 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -540 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -520 0 0 {name=p3 lab=INP}
C {iopin.sym} 0 -500 0 0 {name=p4 lab=INN}
C {opin.sym} 150 -560 0 0 {name=p5 lab=OUTP}
C {opin.sym} 150 -540 0 0 {name=p6 lab=OUTN}
C {iopin.sym} 150 -520 0 0 {name=p7 lab=REFP}
C {iopin.sym} 150 -500 0 0 {name=p8 lab=REFN}
C {iopin.sym} 300 -560 0 0 {name=p9 lab=VCMI}
C {ipin.sym} 300 -540 0 0 {name=p10 lab=VCMO}
C {iopin.sym} 300 -520 0 0 {name=p11 lab=IBIAS}
C {ipin.sym} 450 -560 0 0 {name=p12 lab=D6}
C {ipin.sym} 450 -540 0 0 {name=p13 lab=D5}
C {ipin.sym} 450 -520 0 0 {name=p14 lab=D4}
C {ipin.sym} 450 -500 0 0 {name=p15 lab=D3}
C {ipin.sym} 450 -480 0 0 {name=p16 lab=D2}
C {ipin.sym} 450 -460 0 0 {name=p17 lab=D1}
C {ipin.sym} 450 -440 0 0 {name=p18 lab=D0}
C {ipin.sym} 600 -560 0 0 {name=p19 lab=PH1}
C {ipin.sym} 600 -540 0 0 {name=p20 lab=PH1B}
C {ipin.sym} 600 -520 0 0 {name=p21 lab=PH1E}
C {ipin.sym} 600 -500 0 0 {name=p22 lab=PH1EB}
C {ipin.sym} 600 -480 0 0 {name=p23 lab=PH2}
C {ipin.sym} 600 -460 0 0 {name=p24 lab=PH2B}
C {ipin.sym} 600 -440 0 0 {name=p25 lab=PH2E}
C {ipin.sym} 600 -420 0 0 {name=p26 lab=PH2EB}
C {ota.sym} 1200 -200 0 0 {name=XOTA}
C {lab_pin.sym} 1200 -340 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 1200 -60 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 1120 -300 0 0 {name=l1 lab=XP}
C {lab_pin.sym} 1120 -280 0 0 {name=l1 lab=XN}
C {lab_pin.sym} 1280 -210 0 1 {name=l1 lab=OUTN}
C {lab_pin.sym} 1280 -190 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 1120 -240 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 1120 -220 0 0 {name=l1 lab=VCMO}
C {lab_pin.sym} 1120 -180 0 0 {name=l1 lab=PH1}
C {lab_pin.sym} 1120 -160 0 0 {name=l1 lab=PH1B}
C {lab_pin.sym} 1120 -140 0 0 {name=l1 lab=PH2}
C {lab_pin.sym} 1120 -120 0 0 {name=l1 lab=PH2B}
C {sg13g2_pr/cap_cmim.sym} 1500 -250 0 0 {name=CIP model=cap_cmim w="tcleval([set p_unit_w]u)" l="tcleval([set p_unit_l]u)" m="tcleval($p_integrating_units)" spiceprefix=X}
C {lab_pin.sym} 1500 -280 0 0 {name=l1 lab=XP}
C {lab_pin.sym} 1500 -220 0 0 {name=l1 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1650 -250 0 0 {name=CIN model=cap_cmim w="tcleval([set p_unit_w]u)" l="tcleval([set p_unit_l]u)" m="tcleval($p_integrating_units)" spiceprefix=X}
C {lab_pin.sym} 1650 -280 0 0 {name=l1 lab=XN}
C {lab_pin.sym} 1650 -220 0 0 {name=l1 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MT1 l="tcleval([set p_sw_top_n_l]u)" w="tcleval([set p_sw_top_n_w]u)" ng="tcleval($p_sw_top_n_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l1 lab=TP}
C {lab_pin.sym} 980 100 0 0 {name=l1 lab=PH1E}
C {lab_pin.sym} 1020 130 0 1 {name=l1 lab=VCMI}
C {lab_pin.sym} 1020 100 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MT2 l="tcleval([set p_sw_top_p_l]u)" w="tcleval([set p_sw_top_p_w]u)" ng="tcleval($p_sw_top_p_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l1 lab=TP}
C {lab_pin.sym} 1180 100 0 0 {name=l1 lab=PH1EB}
C {lab_pin.sym} 1220 70 0 1 {name=l1 lab=VCMI}
C {lab_pin.sym} 1220 100 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MT3 l="tcleval([set p_sw_top_n_l]u)" w="tcleval([set p_sw_top_n_w]u)" ng="tcleval($p_sw_top_n_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l1 lab=TP}
C {lab_pin.sym} 1380 100 0 0 {name=l1 lab=PH2E}
C {lab_pin.sym} 1420 130 0 1 {name=l1 lab=XP}
C {lab_pin.sym} 1420 100 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=MT4 l="tcleval([set p_sw_top_p_l]u)" w="tcleval([set p_sw_top_p_w]u)" ng="tcleval($p_sw_top_p_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l1 lab=TP}
C {lab_pin.sym} 1580 100 0 0 {name=l1 lab=PH2EB}
C {lab_pin.sym} 1620 70 0 1 {name=l1 lab=XP}
C {lab_pin.sym} 1620 100 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MT5 l="tcleval([set p_sw_top_n_l]u)" w="tcleval([set p_sw_top_n_w]u)" ng="tcleval($p_sw_top_n_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l1 lab=TN}
C {lab_pin.sym} 980 250 0 0 {name=l1 lab=PH1E}
C {lab_pin.sym} 1020 280 0 1 {name=l1 lab=VCMI}
C {lab_pin.sym} 1020 250 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MT6 l="tcleval([set p_sw_top_p_l]u)" w="tcleval([set p_sw_top_p_w]u)" ng="tcleval($p_sw_top_p_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 280 0 1 {name=l1 lab=TN}
C {lab_pin.sym} 1180 250 0 0 {name=l1 lab=PH1EB}
C {lab_pin.sym} 1220 220 0 1 {name=l1 lab=VCMI}
C {lab_pin.sym} 1220 250 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=MT7 l="tcleval([set p_sw_top_n_l]u)" w="tcleval([set p_sw_top_n_w]u)" ng="tcleval($p_sw_top_n_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=l1 lab=TN}
C {lab_pin.sym} 1380 250 0 0 {name=l1 lab=PH2E}
C {lab_pin.sym} 1420 280 0 1 {name=l1 lab=XN}
C {lab_pin.sym} 1420 250 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=MT8 l="tcleval([set p_sw_top_p_l]u)" w="tcleval([set p_sw_top_p_w]u)" ng="tcleval($p_sw_top_p_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 280 0 1 {name=l1 lab=TN}
C {lab_pin.sym} 1580 250 0 0 {name=l1 lab=PH2EB}
C {lab_pin.sym} 1620 220 0 1 {name=l1 lab=XN}
C {lab_pin.sym} 1620 250 0 1 {name=l1 lab=VDD}
C {dac_slice.sym} 100 600 0 0 {name=XS0}
C {lab_pin.sym} 40 480 0 0 {name=l1 lab=D0}
C {lab_pin.sym} 160 480 0 1 {name=l1 lab=BP0}
C {lab_pin.sym} 160 500 0 1 {name=l1 lab=BN0}
C {lab_pin.sym} 40 500 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 40 520 0 0 {name=l1 lab=INN}
C {lab_pin.sym} 40 540 0 0 {name=l1 lab=REFP}
C {lab_pin.sym} 40 560 0 0 {name=l1 lab=REFN}
C {lab_pin.sym} 40 580 0 0 {name=l1 lab=PH1}
C {lab_pin.sym} 40 600 0 0 {name=l1 lab=PH1B}
C {lab_pin.sym} 40 620 0 0 {name=l1 lab=PH2}
C {lab_pin.sym} 40 640 0 0 {name=l1 lab=PH2B}
C {lab_pin.sym} 100 460 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 100 740 0 0 {name=l1 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 900 0 0 {name=CSP0 model=cap_cmim w="tcleval([set p_unit_w]u)" l="tcleval([set p_unit_l]u)" m=1 spiceprefix=X}
C {lab_pin.sym} 100 870 0 0 {name=l1 lab=TP}
C {lab_pin.sym} 100 930 0 0 {name=l1 lab=BP0}
C {sg13g2_pr/cap_cmim.sym} 200 900 0 0 {name=CSN0 model=cap_cmim w="tcleval([set p_unit_w]u)" l="tcleval([set p_unit_l]u)" m=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l1 lab=TN}
C {lab_pin.sym} 200 930 0 0 {name=l1 lab=BN0}
C {dac_slice.sym} 400 600 0 0 {name=XS1}
C {lab_pin.sym} 340 480 0 0 {name=l1 lab=D1}
C {lab_pin.sym} 460 480 0 1 {name=l1 lab=BP1}
C {lab_pin.sym} 460 500 0 1 {name=l1 lab=BN1}
C {lab_pin.sym} 340 500 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 340 520 0 0 {name=l1 lab=INN}
C {lab_pin.sym} 340 540 0 0 {name=l1 lab=REFP}
C {lab_pin.sym} 340 560 0 0 {name=l1 lab=REFN}
C {lab_pin.sym} 340 580 0 0 {name=l1 lab=PH1}
C {lab_pin.sym} 340 600 0 0 {name=l1 lab=PH1B}
C {lab_pin.sym} 340 620 0 0 {name=l1 lab=PH2}
C {lab_pin.sym} 340 640 0 0 {name=l1 lab=PH2B}
C {lab_pin.sym} 400 460 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 400 740 0 0 {name=l1 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=CSP1 model=cap_cmim w="tcleval([set p_unit_w]u)" l="tcleval([set p_unit_l]u)" m=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l1 lab=TP}
C {lab_pin.sym} 400 930 0 0 {name=l1 lab=BP1}
C {sg13g2_pr/cap_cmim.sym} 500 900 0 0 {name=CSN1 model=cap_cmim w="tcleval([set p_unit_w]u)" l="tcleval([set p_unit_l]u)" m=1 spiceprefix=X}
C {lab_pin.sym} 500 870 0 0 {name=l1 lab=TN}
C {lab_pin.sym} 500 930 0 0 {name=l1 lab=BN1}
C {dac_slice.sym} 700 600 0 0 {name=XS2}
C {lab_pin.sym} 640 480 0 0 {name=l1 lab=D2}
C {lab_pin.sym} 760 480 0 1 {name=l1 lab=BP2}
C {lab_pin.sym} 760 500 0 1 {name=l1 lab=BN2}
C {lab_pin.sym} 640 500 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 640 520 0 0 {name=l1 lab=INN}
C {lab_pin.sym} 640 540 0 0 {name=l1 lab=REFP}
C {lab_pin.sym} 640 560 0 0 {name=l1 lab=REFN}
C {lab_pin.sym} 640 580 0 0 {name=l1 lab=PH1}
C {lab_pin.sym} 640 600 0 0 {name=l1 lab=PH1B}
C {lab_pin.sym} 640 620 0 0 {name=l1 lab=PH2}
C {lab_pin.sym} 640 640 0 0 {name=l1 lab=PH2B}
C {lab_pin.sym} 700 460 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 700 740 0 0 {name=l1 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 900 0 0 {name=CSP2 model=cap_cmim w="tcleval([set p_unit_w]u)" l="tcleval([set p_unit_l]u)" m=1 spiceprefix=X}
C {lab_pin.sym} 700 870 0 0 {name=l1 lab=TP}
C {lab_pin.sym} 700 930 0 0 {name=l1 lab=BP2}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=CSN2 model=cap_cmim w="tcleval([set p_unit_w]u)" l="tcleval([set p_unit_l]u)" m=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l1 lab=TN}
C {lab_pin.sym} 800 930 0 0 {name=l1 lab=BN2}
C {dac_slice.sym} 1000 600 0 0 {name=XS3}
C {lab_pin.sym} 940 480 0 0 {name=l1 lab=D3}
C {lab_pin.sym} 1060 480 0 1 {name=l1 lab=BP3}
C {lab_pin.sym} 1060 500 0 1 {name=l1 lab=BN3}
C {lab_pin.sym} 940 500 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 940 520 0 0 {name=l1 lab=INN}
C {lab_pin.sym} 940 540 0 0 {name=l1 lab=REFP}
C {lab_pin.sym} 940 560 0 0 {name=l1 lab=REFN}
C {lab_pin.sym} 940 580 0 0 {name=l1 lab=PH1}
C {lab_pin.sym} 940 600 0 0 {name=l1 lab=PH1B}
C {lab_pin.sym} 940 620 0 0 {name=l1 lab=PH2}
C {lab_pin.sym} 940 640 0 0 {name=l1 lab=PH2B}
C {lab_pin.sym} 1000 460 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 1000 740 0 0 {name=l1 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 900 0 0 {name=CSP3 model=cap_cmim w="tcleval([set p_unit_w]u)" l="tcleval([set p_unit_l]u)" m=1 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l1 lab=TP}
C {lab_pin.sym} 1000 930 0 0 {name=l1 lab=BP3}
C {sg13g2_pr/cap_cmim.sym} 1100 900 0 0 {name=CSN3 model=cap_cmim w="tcleval([set p_unit_w]u)" l="tcleval([set p_unit_l]u)" m=1 spiceprefix=X}
C {lab_pin.sym} 1100 870 0 0 {name=l1 lab=TN}
C {lab_pin.sym} 1100 930 0 0 {name=l1 lab=BN3}
C {dac_slice.sym} 1300 600 0 0 {name=XS4}
C {lab_pin.sym} 1240 480 0 0 {name=l1 lab=D4}
C {lab_pin.sym} 1360 480 0 1 {name=l1 lab=BP4}
C {lab_pin.sym} 1360 500 0 1 {name=l1 lab=BN4}
C {lab_pin.sym} 1240 500 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 1240 520 0 0 {name=l1 lab=INN}
C {lab_pin.sym} 1240 540 0 0 {name=l1 lab=REFP}
C {lab_pin.sym} 1240 560 0 0 {name=l1 lab=REFN}
C {lab_pin.sym} 1240 580 0 0 {name=l1 lab=PH1}
C {lab_pin.sym} 1240 600 0 0 {name=l1 lab=PH1B}
C {lab_pin.sym} 1240 620 0 0 {name=l1 lab=PH2}
C {lab_pin.sym} 1240 640 0 0 {name=l1 lab=PH2B}
C {lab_pin.sym} 1300 460 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 1300 740 0 0 {name=l1 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 900 0 0 {name=CSP4 model=cap_cmim w="tcleval([set p_unit_w]u)" l="tcleval([set p_unit_l]u)" m=1 spiceprefix=X}
C {lab_pin.sym} 1300 870 0 0 {name=l1 lab=TP}
C {lab_pin.sym} 1300 930 0 0 {name=l1 lab=BP4}
C {sg13g2_pr/cap_cmim.sym} 1400 900 0 0 {name=CSN4 model=cap_cmim w="tcleval([set p_unit_w]u)" l="tcleval([set p_unit_l]u)" m=1 spiceprefix=X}
C {lab_pin.sym} 1400 870 0 0 {name=l1 lab=TN}
C {lab_pin.sym} 1400 930 0 0 {name=l1 lab=BN4}
C {dac_slice.sym} 1600 600 0 0 {name=XS5}
C {lab_pin.sym} 1540 480 0 0 {name=l1 lab=D5}
C {lab_pin.sym} 1660 480 0 1 {name=l1 lab=BP5}
C {lab_pin.sym} 1660 500 0 1 {name=l1 lab=BN5}
C {lab_pin.sym} 1540 500 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 1540 520 0 0 {name=l1 lab=INN}
C {lab_pin.sym} 1540 540 0 0 {name=l1 lab=REFP}
C {lab_pin.sym} 1540 560 0 0 {name=l1 lab=REFN}
C {lab_pin.sym} 1540 580 0 0 {name=l1 lab=PH1}
C {lab_pin.sym} 1540 600 0 0 {name=l1 lab=PH1B}
C {lab_pin.sym} 1540 620 0 0 {name=l1 lab=PH2}
C {lab_pin.sym} 1540 640 0 0 {name=l1 lab=PH2B}
C {lab_pin.sym} 1600 460 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 1600 740 0 0 {name=l1 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=CSP5 model=cap_cmim w="tcleval([set p_unit_w]u)" l="tcleval([set p_unit_l]u)" m=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l1 lab=TP}
C {lab_pin.sym} 1600 930 0 0 {name=l1 lab=BP5}
C {sg13g2_pr/cap_cmim.sym} 1700 900 0 0 {name=CSN5 model=cap_cmim w="tcleval([set p_unit_w]u)" l="tcleval([set p_unit_l]u)" m=1 spiceprefix=X}
C {lab_pin.sym} 1700 870 0 0 {name=l1 lab=TN}
C {lab_pin.sym} 1700 930 0 0 {name=l1 lab=BN5}
C {dac_slice.sym} 1900 600 0 0 {name=XS6}
C {lab_pin.sym} 1840 480 0 0 {name=l1 lab=D6}
C {lab_pin.sym} 1960 480 0 1 {name=l1 lab=BP6}
C {lab_pin.sym} 1960 500 0 1 {name=l1 lab=BN6}
C {lab_pin.sym} 1840 500 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 1840 520 0 0 {name=l1 lab=INN}
C {lab_pin.sym} 1840 540 0 0 {name=l1 lab=REFP}
C {lab_pin.sym} 1840 560 0 0 {name=l1 lab=REFN}
C {lab_pin.sym} 1840 580 0 0 {name=l1 lab=PH1}
C {lab_pin.sym} 1840 600 0 0 {name=l1 lab=PH1B}
C {lab_pin.sym} 1840 620 0 0 {name=l1 lab=PH2}
C {lab_pin.sym} 1840 640 0 0 {name=l1 lab=PH2B}
C {lab_pin.sym} 1900 460 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 1900 740 0 0 {name=l1 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1900 900 0 0 {name=CSP6 model=cap_cmim w="tcleval([set p_unit_w]u)" l="tcleval([set p_unit_l]u)" m=1 spiceprefix=X}
C {lab_pin.sym} 1900 870 0 0 {name=l1 lab=TP}
C {lab_pin.sym} 1900 930 0 0 {name=l1 lab=BP6}
C {sg13g2_pr/cap_cmim.sym} 2000 900 0 0 {name=CSN6 model=cap_cmim w="tcleval([set p_unit_w]u)" l="tcleval([set p_unit_l]u)" m=1 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l1 lab=TN}
C {lab_pin.sym} 2000 930 0 0 {name=l1 lab=BN6}
