v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA, nmos input pair, switched-capacitor CMFB on the tail (M0C)} 0 -400 0 0 0.4 0.4 {}
T {CORE} 0 -80 0 0 0.3 0.3 {}
T {BIAS} 0 420 0 0 0.3 0.3 {}
T {CMFB} 0 920 0 0 0.3 0.3 {}
T {VCR is a replica of M0C at its share of the tail current, so the output common mode lands on VCMO} 0 1250 0 0 0.25 0.25 {}
T {Every CMFB switch is a transmission gate: at ss, -20 C and 1.08 V an nmos alone barely passes VCMO, VCR or CMFB} 0 1450 0 0 0.25 0.25 {}
C {iopin.sym} 0 -320 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -300 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -280 0 0 {name=p3 lab=VIP}
C {ipin.sym} 0 -260 0 0 {name=p4 lab=VIN}
C {opin.sym} 150 -320 0 0 {name=p5 lab=VOP}
C {opin.sym} 150 -300 0 0 {name=p6 lab=VON}
C {iopin.sym} 150 -280 0 0 {name=p7 lab=IBIAS}
C {ipin.sym} 150 -260 0 0 {name=p8 lab=VCMO}
C {ipin.sym} 300 -320 0 0 {name=p9 lab=PH1}
C {ipin.sym} 300 -300 0 0 {name=p10 lab=PH1B}
C {ipin.sym} 300 -280 0 0 {name=p11 lab=PH2}
C {ipin.sym} 300 -260 0 0 {name=p12 lab=PH2B}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l="tcleval([set p_in_l]u)" w="tcleval([set p_in_w]u)" ng="tcleval($p_in_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=FN}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=VIP}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 120 0 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l="tcleval([set p_in_l]u)" w="tcleval([set p_in_w]u)" ng="tcleval($p_in_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=FP}
C {lab_pin.sym} 280 0 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} 320 30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 320 0 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M0 l="tcleval([set p_tail_l]u)" w="tcleval([set p_tail_w]u)" ng="tcleval($p_tail_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 480 0 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 520 30 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M0C l="tcleval([set p_tailc_l]u)" w="tcleval([set p_tailc_w]u)" ng="tcleval($p_tailc_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 680 0 0 0 {name=l1 lab=CMFB}
C {lab_pin.sym} 720 30 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 150 0 0 {name=M3 l="tcleval([set p_psrc_l]u)" w="tcleval([set p_psrc_w]u)" ng="tcleval($p_psrc_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 180 0 1 {name=l1 lab=FN}
C {lab_pin.sym} 80 150 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 120 120 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 120 150 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=M4 l="tcleval([set p_psrc_l]u)" w="tcleval([set p_psrc_w]u)" ng="tcleval($p_psrc_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 180 0 1 {name=l1 lab=FP}
C {lab_pin.sym} 280 150 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 320 120 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 320 150 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 150 0 0 {name=M5 l="tcleval([set p_pcas_l]u)" w="tcleval([set p_pcas_w]u)" ng="tcleval($p_pcas_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 180 0 1 {name=l1 lab=VON}
C {lab_pin.sym} 480 150 0 0 {name=l1 lab=VBPC}
C {lab_pin.sym} 520 120 0 1 {name=l1 lab=FN}
C {lab_pin.sym} 520 150 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 150 0 0 {name=M6 l="tcleval([set p_pcas_l]u)" w="tcleval([set p_pcas_w]u)" ng="tcleval($p_pcas_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 180 0 1 {name=l1 lab=VOP}
C {lab_pin.sym} 680 150 0 0 {name=l1 lab=VBPC}
C {lab_pin.sym} 720 120 0 1 {name=l1 lab=FP}
C {lab_pin.sym} 720 150 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=M7 l="tcleval([set p_ncas_l]u)" w="tcleval([set p_ncas_w]u)" ng="tcleval($p_ncas_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l1 lab=VON}
C {lab_pin.sym} 80 300 0 0 {name=l1 lab=VBNC}
C {lab_pin.sym} 120 330 0 1 {name=l1 lab=SN}
C {lab_pin.sym} 120 300 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M8 l="tcleval([set p_ncas_l]u)" w="tcleval([set p_ncas_w]u)" ng="tcleval($p_ncas_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l1 lab=VOP}
C {lab_pin.sym} 280 300 0 0 {name=l1 lab=VBNC}
C {lab_pin.sym} 320 330 0 1 {name=l1 lab=SP}
C {lab_pin.sym} 320 300 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M9 l="tcleval([set p_nsink_l]u)" w="tcleval([set p_nsink_w]u)" ng="tcleval($p_nsink_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l1 lab=SN}
C {lab_pin.sym} 480 300 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 520 330 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=M10 l="tcleval([set p_nsink_l]u)" w="tcleval([set p_nsink_w]u)" ng="tcleval($p_nsink_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l1 lab=SP}
C {lab_pin.sym} 680 300 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 720 330 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 720 300 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=MB1 l="tcleval([set p_bn_l]u)" w="tcleval([set p_bn_w]u)" ng="tcleval($p_bn_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 80 500 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 120 530 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 120 500 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MB2 l="tcleval([set p_bn_l]u)" w="tcleval([set p_bn_w]u)" ng="tcleval($p_bn_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l1 lab=VBP}
C {lab_pin.sym} 280 500 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 320 530 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MB7 l="tcleval([set p_bn_l]u)" w="tcleval([set p_bn_w]u)" ng="tcleval($p_bn_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l1 lab=VBPC}
C {lab_pin.sym} 480 500 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 520 530 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 520 500 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 650 0 0 {name=MB3 l="tcleval([set p_bp_l]u)" w="tcleval([set p_bp_w]u)" ng="tcleval($p_bp_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 680 0 1 {name=l1 lab=VBP}
C {lab_pin.sym} 80 650 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 120 620 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 120 650 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 650 0 0 {name=MB4 l="tcleval([set p_bp_l]u)" w="tcleval([set p_bp_w]u)" ng="tcleval($p_bp_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 680 0 1 {name=l1 lab=VBNC}
C {lab_pin.sym} 280 650 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 320 620 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 320 650 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 650 0 0 {name=MB10 l="tcleval([set p_bp_l]u)" w="tcleval([set p_bp_w]u)" ng="tcleval($p_bp_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 680 0 1 {name=l1 lab=VCR}
C {lab_pin.sym} 480 650 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 520 620 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 520 650 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=MB5 l="tcleval([set p_bnc_l]u)" w="tcleval([set p_bnc_w]u)" ng="tcleval($p_bnc_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l1 lab=VBNC}
C {lab_pin.sym} 80 800 0 0 {name=l1 lab=VBNC}
C {lab_pin.sym} 120 830 0 1 {name=l1 lab=BNM}
C {lab_pin.sym} 120 800 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MB6 l="tcleval([set p_bnc_foot_l]u)" w="tcleval([set p_bnc_foot_w]u)" ng="tcleval($p_bnc_foot_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l1 lab=BNM}
C {lab_pin.sym} 280 800 0 0 {name=l1 lab=VBNC}
C {lab_pin.sym} 320 830 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 320 800 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=MB8 l="tcleval([set p_bpc_l]u)" w="tcleval([set p_bpc_w]u)" ng="tcleval($p_bpc_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 830 0 1 {name=l1 lab=VBPC}
C {lab_pin.sym} 480 800 0 0 {name=l1 lab=VBPC}
C {lab_pin.sym} 520 770 0 1 {name=l1 lab=BPM}
C {lab_pin.sym} 520 800 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MB9 l="tcleval([set p_bpc_foot_l]u)" w="tcleval([set p_bpc_foot_w]u)" ng="tcleval($p_bpc_foot_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 830 0 1 {name=l1 lab=BPM}
C {lab_pin.sym} 680 800 0 0 {name=l1 lab=VBPC}
C {lab_pin.sym} 720 770 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 720 800 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=MB11 l="tcleval([set p_bcr_l]u)" w="tcleval([set p_bcr_w]u)" ng="tcleval($p_bcr_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l1 lab=VCR}
C {lab_pin.sym} 680 500 0 0 {name=l1 lab=VCR}
C {lab_pin.sym} 720 530 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 720 500 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 1000 0 0 {name=CC1 model=cap_cmim w="tcleval([set p_cmfb_sense_w]u)" l="tcleval([set p_cmfb_sense_l]u)" m=1 spiceprefix=X}
C {lab_pin.sym} 100 970 0 0 {name=l1 lab=CMFB}
C {lab_pin.sym} 100 1030 0 0 {name=l1 lab=VOP}
C {sg13g2_pr/cap_cmim.sym} 250 1000 0 0 {name=CC2 model=cap_cmim w="tcleval([set p_cmfb_sense_w]u)" l="tcleval([set p_cmfb_sense_l]u)" m=1 spiceprefix=X}
C {lab_pin.sym} 250 970 0 0 {name=l1 lab=CMFB}
C {lab_pin.sym} 250 1030 0 0 {name=l1 lab=VON}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=CS1 model=cap_cmim w="tcleval([set p_cmfb_switched_w]u)" l="tcleval([set p_cmfb_switched_l]u)" m=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l1 lab=CMBP}
C {lab_pin.sym} 400 1030 0 0 {name=l1 lab=CMAP}
C {sg13g2_pr/cap_cmim.sym} 550 1000 0 0 {name=CS2 model=cap_cmim w="tcleval([set p_cmfb_switched_w]u)" l="tcleval([set p_cmfb_switched_l]u)" m=1 spiceprefix=X}
C {lab_pin.sym} 550 970 0 0 {name=l1 lab=CMBN}
C {lab_pin.sym} 550 1030 0 0 {name=l1 lab=CMAN}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1150 0 0 {name=MS1 l="tcleval([set p_sw_cm_n_l]u)" w="tcleval([set p_sw_cm_n_w]u)" ng="tcleval($p_sw_cm_n_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1120 0 1 {name=l1 lab=CMAP}
C {lab_pin.sym} 80 1150 0 0 {name=l1 lab=PH1}
C {lab_pin.sym} 120 1180 0 1 {name=l1 lab=VCMO}
C {lab_pin.sym} 120 1150 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1150 0 0 {name=MS2 l="tcleval([set p_sw_cm_n_l]u)" w="tcleval([set p_sw_cm_n_w]u)" ng="tcleval($p_sw_cm_n_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1120 0 1 {name=l1 lab=CMBP}
C {lab_pin.sym} 280 1150 0 0 {name=l1 lab=PH1}
C {lab_pin.sym} 320 1180 0 1 {name=l1 lab=VCR}
C {lab_pin.sym} 320 1150 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1150 0 0 {name=MS3 l="tcleval([set p_sw_cmo_n_l]u)" w="tcleval([set p_sw_cmo_n_w]u)" ng="tcleval($p_sw_cmo_n_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1120 0 1 {name=l1 lab=CMAP}
C {lab_pin.sym} 480 1150 0 0 {name=l1 lab=PH2}
C {lab_pin.sym} 520 1180 0 1 {name=l1 lab=VOP}
C {lab_pin.sym} 520 1150 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1150 0 0 {name=MS4 l="tcleval([set p_sw_cmo_p_l]u)" w="tcleval([set p_sw_cmo_p_w]u)" ng="tcleval($p_sw_cmo_p_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1180 0 1 {name=l1 lab=CMAP}
C {lab_pin.sym} 680 1150 0 0 {name=l1 lab=PH2B}
C {lab_pin.sym} 720 1120 0 1 {name=l1 lab=VOP}
C {lab_pin.sym} 720 1150 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1150 0 0 {name=MS5 l="tcleval([set p_sw_cm_n_l]u)" w="tcleval([set p_sw_cm_n_w]u)" ng="tcleval($p_sw_cm_n_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1120 0 1 {name=l1 lab=CMBP}
C {lab_pin.sym} 880 1150 0 0 {name=l1 lab=PH2}
C {lab_pin.sym} 920 1180 0 1 {name=l1 lab=CMFB}
C {lab_pin.sym} 920 1150 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1350 0 0 {name=MS6 l="tcleval([set p_sw_cm_n_l]u)" w="tcleval([set p_sw_cm_n_w]u)" ng="tcleval($p_sw_cm_n_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1320 0 1 {name=l1 lab=CMAN}
C {lab_pin.sym} 80 1350 0 0 {name=l1 lab=PH1}
C {lab_pin.sym} 120 1380 0 1 {name=l1 lab=VCMO}
C {lab_pin.sym} 120 1350 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1350 0 0 {name=MS7 l="tcleval([set p_sw_cm_n_l]u)" w="tcleval([set p_sw_cm_n_w]u)" ng="tcleval($p_sw_cm_n_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1320 0 1 {name=l1 lab=CMBN}
C {lab_pin.sym} 280 1350 0 0 {name=l1 lab=PH1}
C {lab_pin.sym} 320 1380 0 1 {name=l1 lab=VCR}
C {lab_pin.sym} 320 1350 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1350 0 0 {name=MS8 l="tcleval([set p_sw_cmo_n_l]u)" w="tcleval([set p_sw_cmo_n_w]u)" ng="tcleval($p_sw_cmo_n_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1320 0 1 {name=l1 lab=CMAN}
C {lab_pin.sym} 480 1350 0 0 {name=l1 lab=PH2}
C {lab_pin.sym} 520 1380 0 1 {name=l1 lab=VON}
C {lab_pin.sym} 520 1350 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1350 0 0 {name=MS9 l="tcleval([set p_sw_cmo_p_l]u)" w="tcleval([set p_sw_cmo_p_w]u)" ng="tcleval($p_sw_cmo_p_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1380 0 1 {name=l1 lab=CMAN}
C {lab_pin.sym} 680 1350 0 0 {name=l1 lab=PH2B}
C {lab_pin.sym} 720 1320 0 1 {name=l1 lab=VON}
C {lab_pin.sym} 720 1350 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1350 0 0 {name=MS10 l="tcleval([set p_sw_cm_n_l]u)" w="tcleval([set p_sw_cm_n_w]u)" ng="tcleval($p_sw_cm_n_ng)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1320 0 1 {name=l1 lab=CMBN}
C {lab_pin.sym} 880 1350 0 0 {name=l1 lab=PH2}
C {lab_pin.sym} 920 1380 0 1 {name=l1 lab=CMFB}
C {lab_pin.sym} 920 1350 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1550 0 0 {name=MS11 l="tcleval([set p_sw_cm_p_l]u)" w="tcleval([set p_sw_cm_p_w]u)" ng="tcleval($p_sw_cm_p_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1580 0 1 {name=l1 lab=CMAP}
C {lab_pin.sym} 80 1550 0 0 {name=l1 lab=PH1B}
C {lab_pin.sym} 120 1520 0 1 {name=l1 lab=VCMO}
C {lab_pin.sym} 120 1550 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1550 0 0 {name=MS12 l="tcleval([set p_sw_cm_p_l]u)" w="tcleval([set p_sw_cm_p_w]u)" ng="tcleval($p_sw_cm_p_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1580 0 1 {name=l1 lab=CMBP}
C {lab_pin.sym} 280 1550 0 0 {name=l1 lab=PH1B}
C {lab_pin.sym} 320 1520 0 1 {name=l1 lab=VCR}
C {lab_pin.sym} 320 1550 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1550 0 0 {name=MS13 l="tcleval([set p_sw_cm_p_l]u)" w="tcleval([set p_sw_cm_p_w]u)" ng="tcleval($p_sw_cm_p_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1580 0 1 {name=l1 lab=CMBP}
C {lab_pin.sym} 880 1550 0 0 {name=l1 lab=PH2B}
C {lab_pin.sym} 920 1520 0 1 {name=l1 lab=CMFB}
C {lab_pin.sym} 920 1550 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1750 0 0 {name=MS14 l="tcleval([set p_sw_cm_p_l]u)" w="tcleval([set p_sw_cm_p_w]u)" ng="tcleval($p_sw_cm_p_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1780 0 1 {name=l1 lab=CMAN}
C {lab_pin.sym} 80 1750 0 0 {name=l1 lab=PH1B}
C {lab_pin.sym} 120 1720 0 1 {name=l1 lab=VCMO}
C {lab_pin.sym} 120 1750 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1750 0 0 {name=MS15 l="tcleval([set p_sw_cm_p_l]u)" w="tcleval([set p_sw_cm_p_w]u)" ng="tcleval($p_sw_cm_p_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1780 0 1 {name=l1 lab=CMBN}
C {lab_pin.sym} 280 1750 0 0 {name=l1 lab=PH1B}
C {lab_pin.sym} 320 1720 0 1 {name=l1 lab=VCR}
C {lab_pin.sym} 320 1750 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1750 0 0 {name=MS16 l="tcleval([set p_sw_cm_p_l]u)" w="tcleval([set p_sw_cm_p_w]u)" ng="tcleval($p_sw_cm_p_ng)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1780 0 1 {name=l1 lab=CMBN}
C {lab_pin.sym} 880 1750 0 0 {name=l1 lab=PH2B}
C {lab_pin.sym} 920 1720 0 1 {name=l1 lab=CMFB}
C {lab_pin.sym} 920 1750 0 1 {name=l1 lab=VDD}
