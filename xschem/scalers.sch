v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=H1}
C {iopin.sym} -300 120 0 0 {name=p4 lab=H2}
C {iopin.sym} -300 160 0 0 {name=p5 lab=H3}
C {iopin.sym} -300 200 0 0 {name=p6 lab=H4}
C {iopin.sym} -300 240 0 0 {name=p7 lab=H5}
C {iopin.sym} -300 280 0 0 {name=p8 lab=NUM}
C {iopin.sym} -300 320 0 0 {name=p9 lab=DEN}
C {iopin.sym} -300 360 0 0 {name=p10 lab=VCP_IN}
C {iopin.sym} -300 400 0 0 {name=p11 lab=VCP_OUT}
T {scaler 1: input unit, 1 to NUM, one to DEN} 0 -75 0 0 0.4 0.4 {}
T {input unit, 2 chains} 180 -38 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 60 0 0 {name=M1_in_mirror1[1:2] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 160 0 0 {name=M1_in_mirror2[1:2] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 260 0 0 {name=M1_in_cascode[1:2] l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 260 30 260 0 {}
N 260 90 260 130 {bus=true}
C {lab_pin.sym} 260 90 0 0 {name=l1 sig_type=std_logic lab=scaler1_in_left_mirror1,scaler1_in_right_mirror1 hide_texts=true}
N 260 190 260 230 {bus=true}
C {lab_pin.sym} 260 190 0 0 {name=l2 sig_type=std_logic lab=scaler1_in_left_mirror2,scaler1_in_right_mirror2 hide_texts=true}
N 260 60 266 60 {}
N 260 160 266 160 {}
N 260 260 266 260 {}
N 266 0 266 260 {}
T {NUM units, 2 chains} 520 -38 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 60 0 0 {name=M1_num_mirror1[1:2] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 160 0 0 {name=M1_num_mirror2[1:2] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 260 0 0 {name=M1_num_cascode[1:2] l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 600 30 600 0 {}
N 600 90 600 130 {bus=true}
C {lab_pin.sym} 600 90 0 0 {name=l3 sig_type=std_logic lab=scaler1_num1_left_mirror1,scaler1_num1_right_mirror1 hide_texts=true}
N 600 190 600 230 {bus=true}
C {lab_pin.sym} 600 190 0 0 {name=l4 sig_type=std_logic lab=scaler1_num1_left_mirror2,scaler1_num1_right_mirror2 hide_texts=true}
N 600 60 606 60 {}
N 600 160 606 160 {}
N 600 260 606 260 {}
N 606 0 606 260 {}
T {DEN units, 2 chains} 860 -38 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 60 0 0 {name=M1_den_mirror1[1:2] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 160 0 0 {name=M1_den_mirror2[1:2] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 260 0 0 {name=M1_den_cascode[1:2] l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 30 940 0 {}
N 940 90 940 130 {bus=true}
C {lab_pin.sym} 940 90 0 0 {name=l5 sig_type=std_logic lab=scaler1_den1_left_mirror1,scaler1_den1_right_mirror1 hide_texts=true}
N 940 190 940 230 {bus=true}
C {lab_pin.sym} 940 190 0 0 {name=l6 sig_type=std_logic lab=scaler1_den1_left_mirror2,scaler1_den1_right_mirror2 hide_texts=true}
N 940 60 946 60 {}
N 940 160 946 160 {}
N 940 260 946 260 {}
N 946 0 946 260 {}
N 220 60 220 105 {}
N 560 60 560 105 {}
N 900 60 900 105 {}
N 0 105 900 105 {}
N 220 160 220 205 {}
N 560 160 560 205 {}
N 900 160 900 205 {}
N 0 205 900 205 {}
N 0 105 0 335 {}
N 0 105 -40 105 {}
C {lab_pin.sym} -40 105 0 0 {name=l7 sig_type=std_logic lab=H1}
N 0 0 946 0 {}
C {lab_pin.sym} 0 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
N 220 260 220 305 {}
N 220 305 180 305 {}
C {lab_pin.sym} 180 305 0 0 {name=l9 sig_type=std_logic lab=VCP_IN}
N 260 290 260 335 {}
N 0 335 260 335 {}
N 560 260 560 305 {}
N 560 305 520 305 {}
C {lab_pin.sym} 520 305 0 0 {name=l10 sig_type=std_logic lab=VCP_OUT}
N 600 290 600 335 {}
N 600 335 640 335 {}
C {lab_pin.sym} 640 335 0 1 {name=l11 sig_type=std_logic lab=NUM}
N 900 260 900 305 {}
N 900 305 860 305 {}
C {lab_pin.sym} 860 305 0 0 {name=l12 sig_type=std_logic lab=VCP_OUT}
N 940 290 940 335 {}
N 940 335 980 335 {}
C {lab_pin.sym} 980 335 0 1 {name=l13 sig_type=std_logic lab=DEN}
T {scaler 2: input unit, 2 to NUM, one to DEN} 0 365 0 0 0.4 0.4 {}
T {input unit, 2 chains} 180 402 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 500 0 0 {name=M2_in_mirror1[1:2] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 600 0 0 {name=M2_in_mirror2[1:2] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 700 0 0 {name=M2_in_cascode[1:2] l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 260 470 260 440 {}
N 260 530 260 570 {bus=true}
C {lab_pin.sym} 260 530 0 0 {name=l14 sig_type=std_logic lab=scaler2_in_left_mirror1,scaler2_in_right_mirror1 hide_texts=true}
N 260 630 260 670 {bus=true}
C {lab_pin.sym} 260 630 0 0 {name=l15 sig_type=std_logic lab=scaler2_in_left_mirror2,scaler2_in_right_mirror2 hide_texts=true}
N 260 500 266 500 {}
N 260 600 266 600 {}
N 260 700 266 700 {}
N 266 440 266 700 {}
T {NUM units, 4 chains} 520 402 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 500 0 0 {name=M2_num_mirror1[1:4] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 600 0 0 {name=M2_num_mirror2[1:4] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 700 0 0 {name=M2_num_cascode[1:4] l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 600 470 600 440 {}
N 600 530 600 570 {bus=true}
C {lab_pin.sym} 600 530 0 0 {name=l16 sig_type=std_logic lab=scaler2_num1_left_mirror1,scaler2_num1_right_mirror1,scaler2_num2_left_mirror1,scaler2_num2_right_mirror1 hide_texts=true}
N 600 630 600 670 {bus=true}
C {lab_pin.sym} 600 630 0 0 {name=l17 sig_type=std_logic lab=scaler2_num1_left_mirror2,scaler2_num1_right_mirror2,scaler2_num2_left_mirror2,scaler2_num2_right_mirror2 hide_texts=true}
N 600 500 606 500 {}
N 600 600 606 600 {}
N 600 700 606 700 {}
N 606 440 606 700 {}
T {DEN units, 2 chains} 860 402 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 500 0 0 {name=M2_den_mirror1[1:2] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 600 0 0 {name=M2_den_mirror2[1:2] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 700 0 0 {name=M2_den_cascode[1:2] l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 470 940 440 {}
N 940 530 940 570 {bus=true}
C {lab_pin.sym} 940 530 0 0 {name=l18 sig_type=std_logic lab=scaler2_den1_left_mirror1,scaler2_den1_right_mirror1 hide_texts=true}
N 940 630 940 670 {bus=true}
C {lab_pin.sym} 940 630 0 0 {name=l19 sig_type=std_logic lab=scaler2_den1_left_mirror2,scaler2_den1_right_mirror2 hide_texts=true}
N 940 500 946 500 {}
N 940 600 946 600 {}
N 940 700 946 700 {}
N 946 440 946 700 {}
N 220 500 220 545 {}
N 560 500 560 545 {}
N 900 500 900 545 {}
N 0 545 900 545 {}
N 220 600 220 645 {}
N 560 600 560 645 {}
N 900 600 900 645 {}
N 0 645 900 645 {}
N 0 545 0 775 {}
N 0 545 -40 545 {}
C {lab_pin.sym} -40 545 0 0 {name=l20 sig_type=std_logic lab=H2}
N 0 440 946 440 {}
C {lab_pin.sym} 0 440 0 0 {name=l21 sig_type=std_logic lab=VDD}
N 220 700 220 745 {}
N 220 745 180 745 {}
C {lab_pin.sym} 180 745 0 0 {name=l22 sig_type=std_logic lab=VCP_IN}
N 260 730 260 775 {}
N 0 775 260 775 {}
N 560 700 560 745 {}
N 560 745 520 745 {}
C {lab_pin.sym} 520 745 0 0 {name=l23 sig_type=std_logic lab=VCP_OUT}
N 600 730 600 775 {}
N 600 775 640 775 {}
C {lab_pin.sym} 640 775 0 1 {name=l24 sig_type=std_logic lab=NUM}
N 900 700 900 745 {}
N 900 745 860 745 {}
C {lab_pin.sym} 860 745 0 0 {name=l25 sig_type=std_logic lab=VCP_OUT}
N 940 730 940 775 {}
N 940 775 980 775 {}
C {lab_pin.sym} 980 775 0 1 {name=l26 sig_type=std_logic lab=DEN}
T {scaler 3: input unit, 3 to NUM, one to DEN} 0 805 0 0 0.4 0.4 {}
T {input unit, 2 chains} 180 842 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 940 0 0 {name=M3_in_mirror1[1:2] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1040 0 0 {name=M3_in_mirror2[1:2] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1140 0 0 {name=M3_in_cascode[1:2] l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 260 910 260 880 {}
N 260 970 260 1010 {bus=true}
C {lab_pin.sym} 260 970 0 0 {name=l27 sig_type=std_logic lab=scaler3_in_left_mirror1,scaler3_in_right_mirror1 hide_texts=true}
N 260 1070 260 1110 {bus=true}
C {lab_pin.sym} 260 1070 0 0 {name=l28 sig_type=std_logic lab=scaler3_in_left_mirror2,scaler3_in_right_mirror2 hide_texts=true}
N 260 940 266 940 {}
N 260 1040 266 1040 {}
N 260 1140 266 1140 {}
N 266 880 266 1140 {}
T {NUM units, 6 chains} 520 842 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 940 0 0 {name=M3_num_mirror1[1:6] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 1040 0 0 {name=M3_num_mirror2[1:6] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 1140 0 0 {name=M3_num_cascode[1:6] l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 600 910 600 880 {}
N 600 970 600 1010 {bus=true}
C {lab_pin.sym} 600 970 0 0 {name=l29 sig_type=std_logic lab=scaler3_num1_left_mirror1,scaler3_num1_right_mirror1,scaler3_num2_left_mirror1,scaler3_num2_right_mirror1,scaler3_num3_left_mirror1,scaler3_num3_right_mirror1 hide_texts=true}
N 600 1070 600 1110 {bus=true}
C {lab_pin.sym} 600 1070 0 0 {name=l30 sig_type=std_logic lab=scaler3_num1_left_mirror2,scaler3_num1_right_mirror2,scaler3_num2_left_mirror2,scaler3_num2_right_mirror2,scaler3_num3_left_mirror2,scaler3_num3_right_mirror2 hide_texts=true}
N 600 940 606 940 {}
N 600 1040 606 1040 {}
N 600 1140 606 1140 {}
N 606 880 606 1140 {}
T {DEN units, 2 chains} 860 842 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 940 0 0 {name=M3_den_mirror1[1:2] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1040 0 0 {name=M3_den_mirror2[1:2] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1140 0 0 {name=M3_den_cascode[1:2] l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 910 940 880 {}
N 940 970 940 1010 {bus=true}
C {lab_pin.sym} 940 970 0 0 {name=l31 sig_type=std_logic lab=scaler3_den1_left_mirror1,scaler3_den1_right_mirror1 hide_texts=true}
N 940 1070 940 1110 {bus=true}
C {lab_pin.sym} 940 1070 0 0 {name=l32 sig_type=std_logic lab=scaler3_den1_left_mirror2,scaler3_den1_right_mirror2 hide_texts=true}
N 940 940 946 940 {}
N 940 1040 946 1040 {}
N 940 1140 946 1140 {}
N 946 880 946 1140 {}
N 220 940 220 985 {}
N 560 940 560 985 {}
N 900 940 900 985 {}
N 0 985 900 985 {}
N 220 1040 220 1085 {}
N 560 1040 560 1085 {}
N 900 1040 900 1085 {}
N 0 1085 900 1085 {}
N 0 985 0 1215 {}
N 0 985 -40 985 {}
C {lab_pin.sym} -40 985 0 0 {name=l33 sig_type=std_logic lab=H3}
N 0 880 946 880 {}
C {lab_pin.sym} 0 880 0 0 {name=l34 sig_type=std_logic lab=VDD}
N 220 1140 220 1185 {}
N 220 1185 180 1185 {}
C {lab_pin.sym} 180 1185 0 0 {name=l35 sig_type=std_logic lab=VCP_IN}
N 260 1170 260 1215 {}
N 0 1215 260 1215 {}
N 560 1140 560 1185 {}
N 560 1185 520 1185 {}
C {lab_pin.sym} 520 1185 0 0 {name=l36 sig_type=std_logic lab=VCP_OUT}
N 600 1170 600 1215 {}
N 600 1215 640 1215 {}
C {lab_pin.sym} 640 1215 0 1 {name=l37 sig_type=std_logic lab=NUM}
N 900 1140 900 1185 {}
N 900 1185 860 1185 {}
C {lab_pin.sym} 860 1185 0 0 {name=l38 sig_type=std_logic lab=VCP_OUT}
N 940 1170 940 1215 {}
N 940 1215 980 1215 {}
C {lab_pin.sym} 980 1215 0 1 {name=l39 sig_type=std_logic lab=DEN}
T {scaler 4: input unit, 4 to NUM, one to DEN} 0 1245 0 0 0.4 0.4 {}
T {input unit, 2 chains} 180 1282 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1380 0 0 {name=M4_in_mirror1[1:2] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1480 0 0 {name=M4_in_mirror2[1:2] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1580 0 0 {name=M4_in_cascode[1:2] l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 260 1350 260 1320 {}
N 260 1410 260 1450 {bus=true}
C {lab_pin.sym} 260 1410 0 0 {name=l40 sig_type=std_logic lab=scaler4_in_left_mirror1,scaler4_in_right_mirror1 hide_texts=true}
N 260 1510 260 1550 {bus=true}
C {lab_pin.sym} 260 1510 0 0 {name=l41 sig_type=std_logic lab=scaler4_in_left_mirror2,scaler4_in_right_mirror2 hide_texts=true}
N 260 1380 266 1380 {}
N 260 1480 266 1480 {}
N 260 1580 266 1580 {}
N 266 1320 266 1580 {}
T {NUM units, 8 chains} 520 1282 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 1380 0 0 {name=M4_num_mirror1[1:8] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 1480 0 0 {name=M4_num_mirror2[1:8] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 1580 0 0 {name=M4_num_cascode[1:8] l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 600 1350 600 1320 {}
N 600 1410 600 1450 {bus=true}
C {lab_pin.sym} 600 1410 0 0 {name=l42 sig_type=std_logic lab=scaler4_num1_left_mirror1,scaler4_num1_right_mirror1,scaler4_num2_left_mirror1,scaler4_num2_right_mirror1,scaler4_num3_left_mirror1,scaler4_num3_right_mirror1,scaler4_num4_left_mirror1,scaler4_num4_right_mirror1 hide_texts=true}
N 600 1510 600 1550 {bus=true}
C {lab_pin.sym} 600 1510 0 0 {name=l43 sig_type=std_logic lab=scaler4_num1_left_mirror2,scaler4_num1_right_mirror2,scaler4_num2_left_mirror2,scaler4_num2_right_mirror2,scaler4_num3_left_mirror2,scaler4_num3_right_mirror2,scaler4_num4_left_mirror2,scaler4_num4_right_mirror2 hide_texts=true}
N 600 1380 606 1380 {}
N 600 1480 606 1480 {}
N 600 1580 606 1580 {}
N 606 1320 606 1580 {}
T {DEN units, 2 chains} 860 1282 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1380 0 0 {name=M4_den_mirror1[1:2] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1480 0 0 {name=M4_den_mirror2[1:2] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1580 0 0 {name=M4_den_cascode[1:2] l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 1350 940 1320 {}
N 940 1410 940 1450 {bus=true}
C {lab_pin.sym} 940 1410 0 0 {name=l44 sig_type=std_logic lab=scaler4_den1_left_mirror1,scaler4_den1_right_mirror1 hide_texts=true}
N 940 1510 940 1550 {bus=true}
C {lab_pin.sym} 940 1510 0 0 {name=l45 sig_type=std_logic lab=scaler4_den1_left_mirror2,scaler4_den1_right_mirror2 hide_texts=true}
N 940 1380 946 1380 {}
N 940 1480 946 1480 {}
N 940 1580 946 1580 {}
N 946 1320 946 1580 {}
N 220 1380 220 1425 {}
N 560 1380 560 1425 {}
N 900 1380 900 1425 {}
N 0 1425 900 1425 {}
N 220 1480 220 1525 {}
N 560 1480 560 1525 {}
N 900 1480 900 1525 {}
N 0 1525 900 1525 {}
N 0 1425 0 1655 {}
N 0 1425 -40 1425 {}
C {lab_pin.sym} -40 1425 0 0 {name=l46 sig_type=std_logic lab=H4}
N 0 1320 946 1320 {}
C {lab_pin.sym} 0 1320 0 0 {name=l47 sig_type=std_logic lab=VDD}
N 220 1580 220 1625 {}
N 220 1625 180 1625 {}
C {lab_pin.sym} 180 1625 0 0 {name=l48 sig_type=std_logic lab=VCP_IN}
N 260 1610 260 1655 {}
N 0 1655 260 1655 {}
N 560 1580 560 1625 {}
N 560 1625 520 1625 {}
C {lab_pin.sym} 520 1625 0 0 {name=l49 sig_type=std_logic lab=VCP_OUT}
N 600 1610 600 1655 {}
N 600 1655 640 1655 {}
C {lab_pin.sym} 640 1655 0 1 {name=l50 sig_type=std_logic lab=NUM}
N 900 1580 900 1625 {}
N 900 1625 860 1625 {}
C {lab_pin.sym} 860 1625 0 0 {name=l51 sig_type=std_logic lab=VCP_OUT}
N 940 1610 940 1655 {}
N 940 1655 980 1655 {}
C {lab_pin.sym} 980 1655 0 1 {name=l52 sig_type=std_logic lab=DEN}
T {scaler 5: input unit, 5 to NUM, one to DEN} 0 1685 0 0 0.4 0.4 {}
T {input unit, 2 chains} 180 1722 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1820 0 0 {name=M5_in_mirror1[1:2] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1920 0 0 {name=M5_in_mirror2[1:2] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2020 0 0 {name=M5_in_cascode[1:2] l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 260 1790 260 1760 {}
N 260 1850 260 1890 {bus=true}
C {lab_pin.sym} 260 1850 0 0 {name=l53 sig_type=std_logic lab=scaler5_in_left_mirror1,scaler5_in_right_mirror1 hide_texts=true}
N 260 1950 260 1990 {bus=true}
C {lab_pin.sym} 260 1950 0 0 {name=l54 sig_type=std_logic lab=scaler5_in_left_mirror2,scaler5_in_right_mirror2 hide_texts=true}
N 260 1820 266 1820 {}
N 260 1920 266 1920 {}
N 260 2020 266 2020 {}
N 266 1760 266 2020 {}
T {NUM units, 10 chains} 520 1722 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 1820 0 0 {name=M5_num_mirror1[1:10] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 1920 0 0 {name=M5_num_mirror2[1:10] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 2020 0 0 {name=M5_num_cascode[1:10] l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 600 1790 600 1760 {}
N 600 1850 600 1890 {bus=true}
C {lab_pin.sym} 600 1850 0 0 {name=l55 sig_type=std_logic lab=scaler5_num1_left_mirror1,scaler5_num1_right_mirror1,scaler5_num2_left_mirror1,scaler5_num2_right_mirror1,scaler5_num3_left_mirror1,scaler5_num3_right_mirror1,scaler5_num4_left_mirror1,scaler5_num4_right_mirror1,scaler5_num5_left_mirror1,scaler5_num5_right_mirror1 hide_texts=true}
N 600 1950 600 1990 {bus=true}
C {lab_pin.sym} 600 1950 0 0 {name=l56 sig_type=std_logic lab=scaler5_num1_left_mirror2,scaler5_num1_right_mirror2,scaler5_num2_left_mirror2,scaler5_num2_right_mirror2,scaler5_num3_left_mirror2,scaler5_num3_right_mirror2,scaler5_num4_left_mirror2,scaler5_num4_right_mirror2,scaler5_num5_left_mirror2,scaler5_num5_right_mirror2 hide_texts=true}
N 600 1820 606 1820 {}
N 600 1920 606 1920 {}
N 600 2020 606 2020 {}
N 606 1760 606 2020 {}
T {DEN units, 2 chains} 860 1722 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1820 0 0 {name=M5_den_mirror1[1:2] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1920 0 0 {name=M5_den_mirror2[1:2] l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 2020 0 0 {name=M5_den_cascode[1:2] l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 1790 940 1760 {}
N 940 1850 940 1890 {bus=true}
C {lab_pin.sym} 940 1850 0 0 {name=l57 sig_type=std_logic lab=scaler5_den1_left_mirror1,scaler5_den1_right_mirror1 hide_texts=true}
N 940 1950 940 1990 {bus=true}
C {lab_pin.sym} 940 1950 0 0 {name=l58 sig_type=std_logic lab=scaler5_den1_left_mirror2,scaler5_den1_right_mirror2 hide_texts=true}
N 940 1820 946 1820 {}
N 940 1920 946 1920 {}
N 940 2020 946 2020 {}
N 946 1760 946 2020 {}
N 220 1820 220 1865 {}
N 560 1820 560 1865 {}
N 900 1820 900 1865 {}
N 0 1865 900 1865 {}
N 220 1920 220 1965 {}
N 560 1920 560 1965 {}
N 900 1920 900 1965 {}
N 0 1965 900 1965 {}
N 0 1865 0 2095 {}
N 0 1865 -40 1865 {}
C {lab_pin.sym} -40 1865 0 0 {name=l59 sig_type=std_logic lab=H5}
N 0 1760 946 1760 {}
C {lab_pin.sym} 0 1760 0 0 {name=l60 sig_type=std_logic lab=VDD}
N 220 2020 220 2065 {}
N 220 2065 180 2065 {}
C {lab_pin.sym} 180 2065 0 0 {name=l61 sig_type=std_logic lab=VCP_IN}
N 260 2050 260 2095 {}
N 0 2095 260 2095 {}
N 560 2020 560 2065 {}
N 560 2065 520 2065 {}
C {lab_pin.sym} 520 2065 0 0 {name=l62 sig_type=std_logic lab=VCP_OUT}
N 600 2050 600 2095 {}
N 600 2095 640 2095 {}
C {lab_pin.sym} 640 2095 0 1 {name=l63 sig_type=std_logic lab=NUM}
N 900 2020 900 2065 {}
N 900 2065 860 2065 {}
C {lab_pin.sym} 860 2065 0 0 {name=l64 sig_type=std_logic lab=VCP_OUT}
N 940 2050 940 2095 {}
N 940 2095 980 2095 {}
C {lab_pin.sym} 980 2095 0 1 {name=l65 sig_type=std_logic lab=DEN}
