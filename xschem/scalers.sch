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
T {input unit} 160 -38 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 60 0 0 {name=M1_in_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 160 0 0 {name=M1_in_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 260 0 0 {name=M1_in_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 30 240 0 {}
N 240 90 240 130 {}
N 240 190 240 230 {}
N 240 60 246 60 {}
N 240 160 246 160 {}
N 240 260 246 260 {}
N 246 0 246 260 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 60 0 0 {name=M1_in_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 160 0 0 {name=M1_in_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 260 0 0 {name=M1_in_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 500 30 500 0 {}
N 500 90 500 130 {}
N 500 190 500 230 {}
N 500 60 506 60 {}
N 500 160 506 160 {}
N 500 260 506 260 {}
N 506 0 506 260 {}
T {NUM unit 1} 680 -38 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 60 0 0 {name=M1_num1_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 160 0 0 {name=M1_num1_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 260 0 0 {name=M1_num1_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 760 30 760 0 {}
N 760 90 760 130 {}
N 760 190 760 230 {}
N 760 60 766 60 {}
N 760 160 766 160 {}
N 760 260 766 260 {}
N 766 0 766 260 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 60 0 0 {name=M1_num1_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 160 0 0 {name=M1_num1_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 260 0 0 {name=M1_num1_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 30 1020 0 {}
N 1020 90 1020 130 {}
N 1020 190 1020 230 {}
N 1020 60 1026 60 {}
N 1020 160 1026 160 {}
N 1020 260 1026 260 {}
N 1026 0 1026 260 {}
T {DEN unit 1} 1200 -38 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 60 0 0 {name=M1_den1_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 160 0 0 {name=M1_den1_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=M1_den1_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1280 30 1280 0 {}
N 1280 90 1280 130 {}
N 1280 190 1280 230 {}
N 1280 60 1286 60 {}
N 1280 160 1286 160 {}
N 1280 260 1286 260 {}
N 1286 0 1286 260 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 60 0 0 {name=M1_den1_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 160 0 0 {name=M1_den1_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 260 0 0 {name=M1_den1_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1540 30 1540 0 {}
N 1540 90 1540 130 {}
N 1540 190 1540 230 {}
N 1540 60 1546 60 {}
N 1540 160 1546 160 {}
N 1540 260 1546 260 {}
N 1546 0 1546 260 {}
N 200 60 200 105 {}
N 460 60 460 105 {}
N 720 60 720 105 {}
N 980 60 980 105 {}
N 1240 60 1240 105 {}
N 1500 60 1500 105 {}
N 0 105 1500 105 {}
N 200 160 200 205 {}
N 460 160 460 205 {}
N 720 160 720 205 {}
N 980 160 980 205 {}
N 1240 160 1240 205 {}
N 1500 160 1500 205 {}
N 0 205 1500 205 {}
N 0 105 0 335 {}
N 0 105 -40 105 {}
C {lab_pin.sym} -40 105 0 0 {name=l1 sig_type=std_logic lab=H1}
N 0 0 1546 0 {}
C {lab_pin.sym} 0 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
N 200 260 200 305 {}
N 240 290 240 335 {}
N 460 260 460 305 {}
N 500 290 500 335 {}
N 200 305 460 305 {}
C {lab_pin.sym} 200 305 0 0 {name=l3 sig_type=std_logic lab=VCP_IN}
N 0 335 500 335 {}
N 720 260 720 305 {}
N 760 290 760 335 {}
N 980 260 980 305 {}
N 1020 290 1020 335 {}
N 720 305 980 305 {}
C {lab_pin.sym} 720 305 0 0 {name=l4 sig_type=std_logic lab=VCP_OUT}
N 760 335 1020 335 {}
C {lab_pin.sym} 760 335 0 0 {name=l5 sig_type=std_logic lab=NUM}
N 1240 260 1240 305 {}
N 1280 290 1280 335 {}
N 1500 260 1500 305 {}
N 1540 290 1540 335 {}
N 1240 305 1500 305 {}
C {lab_pin.sym} 1240 305 0 0 {name=l6 sig_type=std_logic lab=VCP_OUT}
N 1280 335 1540 335 {}
C {lab_pin.sym} 1280 335 0 0 {name=l7 sig_type=std_logic lab=DEN}
C {lab_pin.sym} 240 90 0 0 {name=l8 sig_type=std_logic lab=scaler1_in_left_mirror1 hide_texts=true}
C {lab_pin.sym} 240 190 0 0 {name=l9 sig_type=std_logic lab=scaler1_in_left_mirror2 hide_texts=true}
C {lab_pin.sym} 500 90 0 0 {name=l10 sig_type=std_logic lab=scaler1_in_right_mirror1 hide_texts=true}
C {lab_pin.sym} 500 190 0 0 {name=l11 sig_type=std_logic lab=scaler1_in_right_mirror2 hide_texts=true}
C {lab_pin.sym} 760 90 0 0 {name=l12 sig_type=std_logic lab=scaler1_num1_left_mirror1 hide_texts=true}
C {lab_pin.sym} 760 190 0 0 {name=l13 sig_type=std_logic lab=scaler1_num1_left_mirror2 hide_texts=true}
C {lab_pin.sym} 1020 90 0 0 {name=l14 sig_type=std_logic lab=scaler1_num1_right_mirror1 hide_texts=true}
C {lab_pin.sym} 1020 190 0 0 {name=l15 sig_type=std_logic lab=scaler1_num1_right_mirror2 hide_texts=true}
C {lab_pin.sym} 1280 90 0 0 {name=l16 sig_type=std_logic lab=scaler1_den1_left_mirror1 hide_texts=true}
C {lab_pin.sym} 1280 190 0 0 {name=l17 sig_type=std_logic lab=scaler1_den1_left_mirror2 hide_texts=true}
C {lab_pin.sym} 1540 90 0 0 {name=l18 sig_type=std_logic lab=scaler1_den1_right_mirror1 hide_texts=true}
C {lab_pin.sym} 1540 190 0 0 {name=l19 sig_type=std_logic lab=scaler1_den1_right_mirror2 hide_texts=true}
T {scaler 2: input unit, 2 to NUM, one to DEN} 0 405 0 0 0.4 0.4 {}
T {input unit} 160 442 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 540 0 0 {name=M2_in_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 640 0 0 {name=M2_in_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 740 0 0 {name=M2_in_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 510 240 480 {}
N 240 570 240 610 {}
N 240 670 240 710 {}
N 240 540 246 540 {}
N 240 640 246 640 {}
N 240 740 246 740 {}
N 246 480 246 740 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 540 0 0 {name=M2_in_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 640 0 0 {name=M2_in_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 740 0 0 {name=M2_in_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 500 510 500 480 {}
N 500 570 500 610 {}
N 500 670 500 710 {}
N 500 540 506 540 {}
N 500 640 506 640 {}
N 500 740 506 740 {}
N 506 480 506 740 {}
T {NUM unit 1} 680 442 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 540 0 0 {name=M2_num1_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 640 0 0 {name=M2_num1_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 740 0 0 {name=M2_num1_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 760 510 760 480 {}
N 760 570 760 610 {}
N 760 670 760 710 {}
N 760 540 766 540 {}
N 760 640 766 640 {}
N 760 740 766 740 {}
N 766 480 766 740 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 540 0 0 {name=M2_num1_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 640 0 0 {name=M2_num1_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 740 0 0 {name=M2_num1_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 510 1020 480 {}
N 1020 570 1020 610 {}
N 1020 670 1020 710 {}
N 1020 540 1026 540 {}
N 1020 640 1026 640 {}
N 1020 740 1026 740 {}
N 1026 480 1026 740 {}
T {NUM unit 2} 1200 442 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 540 0 0 {name=M2_num2_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 640 0 0 {name=M2_num2_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 740 0 0 {name=M2_num2_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1280 510 1280 480 {}
N 1280 570 1280 610 {}
N 1280 670 1280 710 {}
N 1280 540 1286 540 {}
N 1280 640 1286 640 {}
N 1280 740 1286 740 {}
N 1286 480 1286 740 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 540 0 0 {name=M2_num2_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 640 0 0 {name=M2_num2_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 740 0 0 {name=M2_num2_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1540 510 1540 480 {}
N 1540 570 1540 610 {}
N 1540 670 1540 710 {}
N 1540 540 1546 540 {}
N 1540 640 1546 640 {}
N 1540 740 1546 740 {}
N 1546 480 1546 740 {}
T {DEN unit 1} 1720 442 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 540 0 0 {name=M2_den1_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 640 0 0 {name=M2_den1_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 740 0 0 {name=M2_den1_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1800 510 1800 480 {}
N 1800 570 1800 610 {}
N 1800 670 1800 710 {}
N 1800 540 1806 540 {}
N 1800 640 1806 640 {}
N 1800 740 1806 740 {}
N 1806 480 1806 740 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 540 0 0 {name=M2_den1_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 640 0 0 {name=M2_den1_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 740 0 0 {name=M2_den1_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2060 510 2060 480 {}
N 2060 570 2060 610 {}
N 2060 670 2060 710 {}
N 2060 540 2066 540 {}
N 2060 640 2066 640 {}
N 2060 740 2066 740 {}
N 2066 480 2066 740 {}
N 200 540 200 585 {}
N 460 540 460 585 {}
N 720 540 720 585 {}
N 980 540 980 585 {}
N 1240 540 1240 585 {}
N 1500 540 1500 585 {}
N 1760 540 1760 585 {}
N 2020 540 2020 585 {}
N 0 585 2020 585 {}
N 200 640 200 685 {}
N 460 640 460 685 {}
N 720 640 720 685 {}
N 980 640 980 685 {}
N 1240 640 1240 685 {}
N 1500 640 1500 685 {}
N 1760 640 1760 685 {}
N 2020 640 2020 685 {}
N 0 685 2020 685 {}
N 0 585 0 815 {}
N 0 585 -40 585 {}
C {lab_pin.sym} -40 585 0 0 {name=l20 sig_type=std_logic lab=H2}
N 0 480 2066 480 {}
C {lab_pin.sym} 0 480 0 0 {name=l21 sig_type=std_logic lab=VDD}
N 200 740 200 785 {}
N 240 770 240 815 {}
N 460 740 460 785 {}
N 500 770 500 815 {}
N 200 785 460 785 {}
C {lab_pin.sym} 200 785 0 0 {name=l22 sig_type=std_logic lab=VCP_IN}
N 0 815 500 815 {}
N 720 740 720 785 {}
N 760 770 760 815 {}
N 980 740 980 785 {}
N 1020 770 1020 815 {}
N 720 785 980 785 {}
C {lab_pin.sym} 720 785 0 0 {name=l23 sig_type=std_logic lab=VCP_OUT}
N 760 815 1020 815 {}
C {lab_pin.sym} 760 815 0 0 {name=l24 sig_type=std_logic lab=NUM}
N 1240 740 1240 785 {}
N 1280 770 1280 815 {}
N 1500 740 1500 785 {}
N 1540 770 1540 815 {}
N 1240 785 1500 785 {}
C {lab_pin.sym} 1240 785 0 0 {name=l25 sig_type=std_logic lab=VCP_OUT}
N 1280 815 1540 815 {}
C {lab_pin.sym} 1280 815 0 0 {name=l26 sig_type=std_logic lab=NUM}
N 1760 740 1760 785 {}
N 1800 770 1800 815 {}
N 2020 740 2020 785 {}
N 2060 770 2060 815 {}
N 1760 785 2020 785 {}
C {lab_pin.sym} 1760 785 0 0 {name=l27 sig_type=std_logic lab=VCP_OUT}
N 1800 815 2060 815 {}
C {lab_pin.sym} 1800 815 0 0 {name=l28 sig_type=std_logic lab=DEN}
C {lab_pin.sym} 240 570 0 0 {name=l29 sig_type=std_logic lab=scaler2_in_left_mirror1 hide_texts=true}
C {lab_pin.sym} 240 670 0 0 {name=l30 sig_type=std_logic lab=scaler2_in_left_mirror2 hide_texts=true}
C {lab_pin.sym} 500 570 0 0 {name=l31 sig_type=std_logic lab=scaler2_in_right_mirror1 hide_texts=true}
C {lab_pin.sym} 500 670 0 0 {name=l32 sig_type=std_logic lab=scaler2_in_right_mirror2 hide_texts=true}
C {lab_pin.sym} 760 570 0 0 {name=l33 sig_type=std_logic lab=scaler2_num1_left_mirror1 hide_texts=true}
C {lab_pin.sym} 760 670 0 0 {name=l34 sig_type=std_logic lab=scaler2_num1_left_mirror2 hide_texts=true}
C {lab_pin.sym} 1020 570 0 0 {name=l35 sig_type=std_logic lab=scaler2_num1_right_mirror1 hide_texts=true}
C {lab_pin.sym} 1020 670 0 0 {name=l36 sig_type=std_logic lab=scaler2_num1_right_mirror2 hide_texts=true}
C {lab_pin.sym} 1280 570 0 0 {name=l37 sig_type=std_logic lab=scaler2_num2_left_mirror1 hide_texts=true}
C {lab_pin.sym} 1280 670 0 0 {name=l38 sig_type=std_logic lab=scaler2_num2_left_mirror2 hide_texts=true}
C {lab_pin.sym} 1540 570 0 0 {name=l39 sig_type=std_logic lab=scaler2_num2_right_mirror1 hide_texts=true}
C {lab_pin.sym} 1540 670 0 0 {name=l40 sig_type=std_logic lab=scaler2_num2_right_mirror2 hide_texts=true}
C {lab_pin.sym} 1800 570 0 0 {name=l41 sig_type=std_logic lab=scaler2_den1_left_mirror1 hide_texts=true}
C {lab_pin.sym} 1800 670 0 0 {name=l42 sig_type=std_logic lab=scaler2_den1_left_mirror2 hide_texts=true}
C {lab_pin.sym} 2060 570 0 0 {name=l43 sig_type=std_logic lab=scaler2_den1_right_mirror1 hide_texts=true}
C {lab_pin.sym} 2060 670 0 0 {name=l44 sig_type=std_logic lab=scaler2_den1_right_mirror2 hide_texts=true}
T {scaler 3: input unit, 3 to NUM, one to DEN} 0 885 0 0 0.4 0.4 {}
T {input unit} 160 922 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 1020 0 0 {name=M3_in_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 1120 0 0 {name=M3_in_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 1220 0 0 {name=M3_in_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 990 240 960 {}
N 240 1050 240 1090 {}
N 240 1150 240 1190 {}
N 240 1020 246 1020 {}
N 240 1120 246 1120 {}
N 240 1220 246 1220 {}
N 246 960 246 1220 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1020 0 0 {name=M3_in_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1120 0 0 {name=M3_in_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1220 0 0 {name=M3_in_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 500 990 500 960 {}
N 500 1050 500 1090 {}
N 500 1150 500 1190 {}
N 500 1020 506 1020 {}
N 500 1120 506 1120 {}
N 500 1220 506 1220 {}
N 506 960 506 1220 {}
T {NUM unit 1} 680 922 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 1020 0 0 {name=M3_num1_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 1120 0 0 {name=M3_num1_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 1220 0 0 {name=M3_num1_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 760 990 760 960 {}
N 760 1050 760 1090 {}
N 760 1150 760 1190 {}
N 760 1020 766 1020 {}
N 760 1120 766 1120 {}
N 760 1220 766 1220 {}
N 766 960 766 1220 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1020 0 0 {name=M3_num1_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1120 0 0 {name=M3_num1_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1220 0 0 {name=M3_num1_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 990 1020 960 {}
N 1020 1050 1020 1090 {}
N 1020 1150 1020 1190 {}
N 1020 1020 1026 1020 {}
N 1020 1120 1026 1120 {}
N 1020 1220 1026 1220 {}
N 1026 960 1026 1220 {}
T {NUM unit 2} 1200 922 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1020 0 0 {name=M3_num2_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1120 0 0 {name=M3_num2_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1220 0 0 {name=M3_num2_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1280 990 1280 960 {}
N 1280 1050 1280 1090 {}
N 1280 1150 1280 1190 {}
N 1280 1020 1286 1020 {}
N 1280 1120 1286 1120 {}
N 1280 1220 1286 1220 {}
N 1286 960 1286 1220 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 1020 0 0 {name=M3_num2_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 1120 0 0 {name=M3_num2_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 1220 0 0 {name=M3_num2_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1540 990 1540 960 {}
N 1540 1050 1540 1090 {}
N 1540 1150 1540 1190 {}
N 1540 1020 1546 1020 {}
N 1540 1120 1546 1120 {}
N 1540 1220 1546 1220 {}
N 1546 960 1546 1220 {}
T {NUM unit 3} 1720 922 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1020 0 0 {name=M3_num3_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1120 0 0 {name=M3_num3_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1220 0 0 {name=M3_num3_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1800 990 1800 960 {}
N 1800 1050 1800 1090 {}
N 1800 1150 1800 1190 {}
N 1800 1020 1806 1020 {}
N 1800 1120 1806 1120 {}
N 1800 1220 1806 1220 {}
N 1806 960 1806 1220 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 1020 0 0 {name=M3_num3_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 1120 0 0 {name=M3_num3_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 1220 0 0 {name=M3_num3_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2060 990 2060 960 {}
N 2060 1050 2060 1090 {}
N 2060 1150 2060 1190 {}
N 2060 1020 2066 1020 {}
N 2060 1120 2066 1120 {}
N 2060 1220 2066 1220 {}
N 2066 960 2066 1220 {}
T {DEN unit 1} 2240 922 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1020 0 0 {name=M3_den1_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1120 0 0 {name=M3_den1_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1220 0 0 {name=M3_den1_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 990 2320 960 {}
N 2320 1050 2320 1090 {}
N 2320 1150 2320 1190 {}
N 2320 1020 2326 1020 {}
N 2320 1120 2326 1120 {}
N 2320 1220 2326 1220 {}
N 2326 960 2326 1220 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 1020 0 0 {name=M3_den1_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 1120 0 0 {name=M3_den1_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 1220 0 0 {name=M3_den1_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2580 990 2580 960 {}
N 2580 1050 2580 1090 {}
N 2580 1150 2580 1190 {}
N 2580 1020 2586 1020 {}
N 2580 1120 2586 1120 {}
N 2580 1220 2586 1220 {}
N 2586 960 2586 1220 {}
N 200 1020 200 1065 {}
N 460 1020 460 1065 {}
N 720 1020 720 1065 {}
N 980 1020 980 1065 {}
N 1240 1020 1240 1065 {}
N 1500 1020 1500 1065 {}
N 1760 1020 1760 1065 {}
N 2020 1020 2020 1065 {}
N 2280 1020 2280 1065 {}
N 2540 1020 2540 1065 {}
N 0 1065 2540 1065 {}
N 200 1120 200 1165 {}
N 460 1120 460 1165 {}
N 720 1120 720 1165 {}
N 980 1120 980 1165 {}
N 1240 1120 1240 1165 {}
N 1500 1120 1500 1165 {}
N 1760 1120 1760 1165 {}
N 2020 1120 2020 1165 {}
N 2280 1120 2280 1165 {}
N 2540 1120 2540 1165 {}
N 0 1165 2540 1165 {}
N 0 1065 0 1295 {}
N 0 1065 -40 1065 {}
C {lab_pin.sym} -40 1065 0 0 {name=l45 sig_type=std_logic lab=H3}
N 0 960 2586 960 {}
C {lab_pin.sym} 0 960 0 0 {name=l46 sig_type=std_logic lab=VDD}
N 200 1220 200 1265 {}
N 240 1250 240 1295 {}
N 460 1220 460 1265 {}
N 500 1250 500 1295 {}
N 200 1265 460 1265 {}
C {lab_pin.sym} 200 1265 0 0 {name=l47 sig_type=std_logic lab=VCP_IN}
N 0 1295 500 1295 {}
N 720 1220 720 1265 {}
N 760 1250 760 1295 {}
N 980 1220 980 1265 {}
N 1020 1250 1020 1295 {}
N 720 1265 980 1265 {}
C {lab_pin.sym} 720 1265 0 0 {name=l48 sig_type=std_logic lab=VCP_OUT}
N 760 1295 1020 1295 {}
C {lab_pin.sym} 760 1295 0 0 {name=l49 sig_type=std_logic lab=NUM}
N 1240 1220 1240 1265 {}
N 1280 1250 1280 1295 {}
N 1500 1220 1500 1265 {}
N 1540 1250 1540 1295 {}
N 1240 1265 1500 1265 {}
C {lab_pin.sym} 1240 1265 0 0 {name=l50 sig_type=std_logic lab=VCP_OUT}
N 1280 1295 1540 1295 {}
C {lab_pin.sym} 1280 1295 0 0 {name=l51 sig_type=std_logic lab=NUM}
N 1760 1220 1760 1265 {}
N 1800 1250 1800 1295 {}
N 2020 1220 2020 1265 {}
N 2060 1250 2060 1295 {}
N 1760 1265 2020 1265 {}
C {lab_pin.sym} 1760 1265 0 0 {name=l52 sig_type=std_logic lab=VCP_OUT}
N 1800 1295 2060 1295 {}
C {lab_pin.sym} 1800 1295 0 0 {name=l53 sig_type=std_logic lab=NUM}
N 2280 1220 2280 1265 {}
N 2320 1250 2320 1295 {}
N 2540 1220 2540 1265 {}
N 2580 1250 2580 1295 {}
N 2280 1265 2540 1265 {}
C {lab_pin.sym} 2280 1265 0 0 {name=l54 sig_type=std_logic lab=VCP_OUT}
N 2320 1295 2580 1295 {}
C {lab_pin.sym} 2320 1295 0 0 {name=l55 sig_type=std_logic lab=DEN}
C {lab_pin.sym} 240 1050 0 0 {name=l56 sig_type=std_logic lab=scaler3_in_left_mirror1 hide_texts=true}
C {lab_pin.sym} 240 1150 0 0 {name=l57 sig_type=std_logic lab=scaler3_in_left_mirror2 hide_texts=true}
C {lab_pin.sym} 500 1050 0 0 {name=l58 sig_type=std_logic lab=scaler3_in_right_mirror1 hide_texts=true}
C {lab_pin.sym} 500 1150 0 0 {name=l59 sig_type=std_logic lab=scaler3_in_right_mirror2 hide_texts=true}
C {lab_pin.sym} 760 1050 0 0 {name=l60 sig_type=std_logic lab=scaler3_num1_left_mirror1 hide_texts=true}
C {lab_pin.sym} 760 1150 0 0 {name=l61 sig_type=std_logic lab=scaler3_num1_left_mirror2 hide_texts=true}
C {lab_pin.sym} 1020 1050 0 0 {name=l62 sig_type=std_logic lab=scaler3_num1_right_mirror1 hide_texts=true}
C {lab_pin.sym} 1020 1150 0 0 {name=l63 sig_type=std_logic lab=scaler3_num1_right_mirror2 hide_texts=true}
C {lab_pin.sym} 1280 1050 0 0 {name=l64 sig_type=std_logic lab=scaler3_num2_left_mirror1 hide_texts=true}
C {lab_pin.sym} 1280 1150 0 0 {name=l65 sig_type=std_logic lab=scaler3_num2_left_mirror2 hide_texts=true}
C {lab_pin.sym} 1540 1050 0 0 {name=l66 sig_type=std_logic lab=scaler3_num2_right_mirror1 hide_texts=true}
C {lab_pin.sym} 1540 1150 0 0 {name=l67 sig_type=std_logic lab=scaler3_num2_right_mirror2 hide_texts=true}
C {lab_pin.sym} 1800 1050 0 0 {name=l68 sig_type=std_logic lab=scaler3_num3_left_mirror1 hide_texts=true}
C {lab_pin.sym} 1800 1150 0 0 {name=l69 sig_type=std_logic lab=scaler3_num3_left_mirror2 hide_texts=true}
C {lab_pin.sym} 2060 1050 0 0 {name=l70 sig_type=std_logic lab=scaler3_num3_right_mirror1 hide_texts=true}
C {lab_pin.sym} 2060 1150 0 0 {name=l71 sig_type=std_logic lab=scaler3_num3_right_mirror2 hide_texts=true}
C {lab_pin.sym} 2320 1050 0 0 {name=l72 sig_type=std_logic lab=scaler3_den1_left_mirror1 hide_texts=true}
C {lab_pin.sym} 2320 1150 0 0 {name=l73 sig_type=std_logic lab=scaler3_den1_left_mirror2 hide_texts=true}
C {lab_pin.sym} 2580 1050 0 0 {name=l74 sig_type=std_logic lab=scaler3_den1_right_mirror1 hide_texts=true}
C {lab_pin.sym} 2580 1150 0 0 {name=l75 sig_type=std_logic lab=scaler3_den1_right_mirror2 hide_texts=true}
T {scaler 4: input unit, 4 to NUM, one to DEN} 0 1365 0 0 0.4 0.4 {}
T {input unit} 160 1402 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 1500 0 0 {name=M4_in_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 1600 0 0 {name=M4_in_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 1700 0 0 {name=M4_in_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 1470 240 1440 {}
N 240 1530 240 1570 {}
N 240 1630 240 1670 {}
N 240 1500 246 1500 {}
N 240 1600 246 1600 {}
N 240 1700 246 1700 {}
N 246 1440 246 1700 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1500 0 0 {name=M4_in_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1600 0 0 {name=M4_in_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1700 0 0 {name=M4_in_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 500 1470 500 1440 {}
N 500 1530 500 1570 {}
N 500 1630 500 1670 {}
N 500 1500 506 1500 {}
N 500 1600 506 1600 {}
N 500 1700 506 1700 {}
N 506 1440 506 1700 {}
T {NUM unit 1} 680 1402 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 1500 0 0 {name=M4_num1_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 1600 0 0 {name=M4_num1_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 1700 0 0 {name=M4_num1_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 760 1470 760 1440 {}
N 760 1530 760 1570 {}
N 760 1630 760 1670 {}
N 760 1500 766 1500 {}
N 760 1600 766 1600 {}
N 760 1700 766 1700 {}
N 766 1440 766 1700 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1500 0 0 {name=M4_num1_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1600 0 0 {name=M4_num1_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1700 0 0 {name=M4_num1_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 1470 1020 1440 {}
N 1020 1530 1020 1570 {}
N 1020 1630 1020 1670 {}
N 1020 1500 1026 1500 {}
N 1020 1600 1026 1600 {}
N 1020 1700 1026 1700 {}
N 1026 1440 1026 1700 {}
T {NUM unit 2} 1200 1402 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1500 0 0 {name=M4_num2_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1600 0 0 {name=M4_num2_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1700 0 0 {name=M4_num2_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1280 1470 1280 1440 {}
N 1280 1530 1280 1570 {}
N 1280 1630 1280 1670 {}
N 1280 1500 1286 1500 {}
N 1280 1600 1286 1600 {}
N 1280 1700 1286 1700 {}
N 1286 1440 1286 1700 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 1500 0 0 {name=M4_num2_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 1600 0 0 {name=M4_num2_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 1700 0 0 {name=M4_num2_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1540 1470 1540 1440 {}
N 1540 1530 1540 1570 {}
N 1540 1630 1540 1670 {}
N 1540 1500 1546 1500 {}
N 1540 1600 1546 1600 {}
N 1540 1700 1546 1700 {}
N 1546 1440 1546 1700 {}
T {NUM unit 3} 1720 1402 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1500 0 0 {name=M4_num3_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1600 0 0 {name=M4_num3_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1700 0 0 {name=M4_num3_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1800 1470 1800 1440 {}
N 1800 1530 1800 1570 {}
N 1800 1630 1800 1670 {}
N 1800 1500 1806 1500 {}
N 1800 1600 1806 1600 {}
N 1800 1700 1806 1700 {}
N 1806 1440 1806 1700 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 1500 0 0 {name=M4_num3_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 1600 0 0 {name=M4_num3_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 1700 0 0 {name=M4_num3_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2060 1470 2060 1440 {}
N 2060 1530 2060 1570 {}
N 2060 1630 2060 1670 {}
N 2060 1500 2066 1500 {}
N 2060 1600 2066 1600 {}
N 2060 1700 2066 1700 {}
N 2066 1440 2066 1700 {}
T {NUM unit 4} 2240 1402 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1500 0 0 {name=M4_num4_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1600 0 0 {name=M4_num4_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1700 0 0 {name=M4_num4_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 1470 2320 1440 {}
N 2320 1530 2320 1570 {}
N 2320 1630 2320 1670 {}
N 2320 1500 2326 1500 {}
N 2320 1600 2326 1600 {}
N 2320 1700 2326 1700 {}
N 2326 1440 2326 1700 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 1500 0 0 {name=M4_num4_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 1600 0 0 {name=M4_num4_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 1700 0 0 {name=M4_num4_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2580 1470 2580 1440 {}
N 2580 1530 2580 1570 {}
N 2580 1630 2580 1670 {}
N 2580 1500 2586 1500 {}
N 2580 1600 2586 1600 {}
N 2580 1700 2586 1700 {}
N 2586 1440 2586 1700 {}
T {DEN unit 1} 2760 1402 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 1500 0 0 {name=M4_den1_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 1600 0 0 {name=M4_den1_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 1700 0 0 {name=M4_den1_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2840 1470 2840 1440 {}
N 2840 1530 2840 1570 {}
N 2840 1630 2840 1670 {}
N 2840 1500 2846 1500 {}
N 2840 1600 2846 1600 {}
N 2840 1700 2846 1700 {}
N 2846 1440 2846 1700 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 1500 0 0 {name=M4_den1_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 1600 0 0 {name=M4_den1_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 1700 0 0 {name=M4_den1_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3100 1470 3100 1440 {}
N 3100 1530 3100 1570 {}
N 3100 1630 3100 1670 {}
N 3100 1500 3106 1500 {}
N 3100 1600 3106 1600 {}
N 3100 1700 3106 1700 {}
N 3106 1440 3106 1700 {}
N 200 1500 200 1545 {}
N 460 1500 460 1545 {}
N 720 1500 720 1545 {}
N 980 1500 980 1545 {}
N 1240 1500 1240 1545 {}
N 1500 1500 1500 1545 {}
N 1760 1500 1760 1545 {}
N 2020 1500 2020 1545 {}
N 2280 1500 2280 1545 {}
N 2540 1500 2540 1545 {}
N 2800 1500 2800 1545 {}
N 3060 1500 3060 1545 {}
N 0 1545 3060 1545 {}
N 200 1600 200 1645 {}
N 460 1600 460 1645 {}
N 720 1600 720 1645 {}
N 980 1600 980 1645 {}
N 1240 1600 1240 1645 {}
N 1500 1600 1500 1645 {}
N 1760 1600 1760 1645 {}
N 2020 1600 2020 1645 {}
N 2280 1600 2280 1645 {}
N 2540 1600 2540 1645 {}
N 2800 1600 2800 1645 {}
N 3060 1600 3060 1645 {}
N 0 1645 3060 1645 {}
N 0 1545 0 1775 {}
N 0 1545 -40 1545 {}
C {lab_pin.sym} -40 1545 0 0 {name=l76 sig_type=std_logic lab=H4}
N 0 1440 3106 1440 {}
C {lab_pin.sym} 0 1440 0 0 {name=l77 sig_type=std_logic lab=VDD}
N 200 1700 200 1745 {}
N 240 1730 240 1775 {}
N 460 1700 460 1745 {}
N 500 1730 500 1775 {}
N 200 1745 460 1745 {}
C {lab_pin.sym} 200 1745 0 0 {name=l78 sig_type=std_logic lab=VCP_IN}
N 0 1775 500 1775 {}
N 720 1700 720 1745 {}
N 760 1730 760 1775 {}
N 980 1700 980 1745 {}
N 1020 1730 1020 1775 {}
N 720 1745 980 1745 {}
C {lab_pin.sym} 720 1745 0 0 {name=l79 sig_type=std_logic lab=VCP_OUT}
N 760 1775 1020 1775 {}
C {lab_pin.sym} 760 1775 0 0 {name=l80 sig_type=std_logic lab=NUM}
N 1240 1700 1240 1745 {}
N 1280 1730 1280 1775 {}
N 1500 1700 1500 1745 {}
N 1540 1730 1540 1775 {}
N 1240 1745 1500 1745 {}
C {lab_pin.sym} 1240 1745 0 0 {name=l81 sig_type=std_logic lab=VCP_OUT}
N 1280 1775 1540 1775 {}
C {lab_pin.sym} 1280 1775 0 0 {name=l82 sig_type=std_logic lab=NUM}
N 1760 1700 1760 1745 {}
N 1800 1730 1800 1775 {}
N 2020 1700 2020 1745 {}
N 2060 1730 2060 1775 {}
N 1760 1745 2020 1745 {}
C {lab_pin.sym} 1760 1745 0 0 {name=l83 sig_type=std_logic lab=VCP_OUT}
N 1800 1775 2060 1775 {}
C {lab_pin.sym} 1800 1775 0 0 {name=l84 sig_type=std_logic lab=NUM}
N 2280 1700 2280 1745 {}
N 2320 1730 2320 1775 {}
N 2540 1700 2540 1745 {}
N 2580 1730 2580 1775 {}
N 2280 1745 2540 1745 {}
C {lab_pin.sym} 2280 1745 0 0 {name=l85 sig_type=std_logic lab=VCP_OUT}
N 2320 1775 2580 1775 {}
C {lab_pin.sym} 2320 1775 0 0 {name=l86 sig_type=std_logic lab=NUM}
N 2800 1700 2800 1745 {}
N 2840 1730 2840 1775 {}
N 3060 1700 3060 1745 {}
N 3100 1730 3100 1775 {}
N 2800 1745 3060 1745 {}
C {lab_pin.sym} 2800 1745 0 0 {name=l87 sig_type=std_logic lab=VCP_OUT}
N 2840 1775 3100 1775 {}
C {lab_pin.sym} 2840 1775 0 0 {name=l88 sig_type=std_logic lab=DEN}
C {lab_pin.sym} 240 1530 0 0 {name=l89 sig_type=std_logic lab=scaler4_in_left_mirror1 hide_texts=true}
C {lab_pin.sym} 240 1630 0 0 {name=l90 sig_type=std_logic lab=scaler4_in_left_mirror2 hide_texts=true}
C {lab_pin.sym} 500 1530 0 0 {name=l91 sig_type=std_logic lab=scaler4_in_right_mirror1 hide_texts=true}
C {lab_pin.sym} 500 1630 0 0 {name=l92 sig_type=std_logic lab=scaler4_in_right_mirror2 hide_texts=true}
C {lab_pin.sym} 760 1530 0 0 {name=l93 sig_type=std_logic lab=scaler4_num1_left_mirror1 hide_texts=true}
C {lab_pin.sym} 760 1630 0 0 {name=l94 sig_type=std_logic lab=scaler4_num1_left_mirror2 hide_texts=true}
C {lab_pin.sym} 1020 1530 0 0 {name=l95 sig_type=std_logic lab=scaler4_num1_right_mirror1 hide_texts=true}
C {lab_pin.sym} 1020 1630 0 0 {name=l96 sig_type=std_logic lab=scaler4_num1_right_mirror2 hide_texts=true}
C {lab_pin.sym} 1280 1530 0 0 {name=l97 sig_type=std_logic lab=scaler4_num2_left_mirror1 hide_texts=true}
C {lab_pin.sym} 1280 1630 0 0 {name=l98 sig_type=std_logic lab=scaler4_num2_left_mirror2 hide_texts=true}
C {lab_pin.sym} 1540 1530 0 0 {name=l99 sig_type=std_logic lab=scaler4_num2_right_mirror1 hide_texts=true}
C {lab_pin.sym} 1540 1630 0 0 {name=l100 sig_type=std_logic lab=scaler4_num2_right_mirror2 hide_texts=true}
C {lab_pin.sym} 1800 1530 0 0 {name=l101 sig_type=std_logic lab=scaler4_num3_left_mirror1 hide_texts=true}
C {lab_pin.sym} 1800 1630 0 0 {name=l102 sig_type=std_logic lab=scaler4_num3_left_mirror2 hide_texts=true}
C {lab_pin.sym} 2060 1530 0 0 {name=l103 sig_type=std_logic lab=scaler4_num3_right_mirror1 hide_texts=true}
C {lab_pin.sym} 2060 1630 0 0 {name=l104 sig_type=std_logic lab=scaler4_num3_right_mirror2 hide_texts=true}
C {lab_pin.sym} 2320 1530 0 0 {name=l105 sig_type=std_logic lab=scaler4_num4_left_mirror1 hide_texts=true}
C {lab_pin.sym} 2320 1630 0 0 {name=l106 sig_type=std_logic lab=scaler4_num4_left_mirror2 hide_texts=true}
C {lab_pin.sym} 2580 1530 0 0 {name=l107 sig_type=std_logic lab=scaler4_num4_right_mirror1 hide_texts=true}
C {lab_pin.sym} 2580 1630 0 0 {name=l108 sig_type=std_logic lab=scaler4_num4_right_mirror2 hide_texts=true}
C {lab_pin.sym} 2840 1530 0 0 {name=l109 sig_type=std_logic lab=scaler4_den1_left_mirror1 hide_texts=true}
C {lab_pin.sym} 2840 1630 0 0 {name=l110 sig_type=std_logic lab=scaler4_den1_left_mirror2 hide_texts=true}
C {lab_pin.sym} 3100 1530 0 0 {name=l111 sig_type=std_logic lab=scaler4_den1_right_mirror1 hide_texts=true}
C {lab_pin.sym} 3100 1630 0 0 {name=l112 sig_type=std_logic lab=scaler4_den1_right_mirror2 hide_texts=true}
T {scaler 5: input unit, 5 to NUM, one to DEN} 0 1845 0 0 0.4 0.4 {}
T {input unit} 160 1882 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 1980 0 0 {name=M5_in_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 2080 0 0 {name=M5_in_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 2180 0 0 {name=M5_in_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 1950 240 1920 {}
N 240 2010 240 2050 {}
N 240 2110 240 2150 {}
N 240 1980 246 1980 {}
N 240 2080 246 2080 {}
N 240 2180 246 2180 {}
N 246 1920 246 2180 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1980 0 0 {name=M5_in_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 2080 0 0 {name=M5_in_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 2180 0 0 {name=M5_in_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 500 1950 500 1920 {}
N 500 2010 500 2050 {}
N 500 2110 500 2150 {}
N 500 1980 506 1980 {}
N 500 2080 506 2080 {}
N 500 2180 506 2180 {}
N 506 1920 506 2180 {}
T {NUM unit 1} 680 1882 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 1980 0 0 {name=M5_num1_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 2080 0 0 {name=M5_num1_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 2180 0 0 {name=M5_num1_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 760 1950 760 1920 {}
N 760 2010 760 2050 {}
N 760 2110 760 2150 {}
N 760 1980 766 1980 {}
N 760 2080 766 2080 {}
N 760 2180 766 2180 {}
N 766 1920 766 2180 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1980 0 0 {name=M5_num1_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2080 0 0 {name=M5_num1_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2180 0 0 {name=M5_num1_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 1950 1020 1920 {}
N 1020 2010 1020 2050 {}
N 1020 2110 1020 2150 {}
N 1020 1980 1026 1980 {}
N 1020 2080 1026 2080 {}
N 1020 2180 1026 2180 {}
N 1026 1920 1026 2180 {}
T {NUM unit 2} 1200 1882 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1980 0 0 {name=M5_num2_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2080 0 0 {name=M5_num2_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2180 0 0 {name=M5_num2_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1280 1950 1280 1920 {}
N 1280 2010 1280 2050 {}
N 1280 2110 1280 2150 {}
N 1280 1980 1286 1980 {}
N 1280 2080 1286 2080 {}
N 1280 2180 1286 2180 {}
N 1286 1920 1286 2180 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 1980 0 0 {name=M5_num2_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 2080 0 0 {name=M5_num2_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 2180 0 0 {name=M5_num2_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1540 1950 1540 1920 {}
N 1540 2010 1540 2050 {}
N 1540 2110 1540 2150 {}
N 1540 1980 1546 1980 {}
N 1540 2080 1546 2080 {}
N 1540 2180 1546 2180 {}
N 1546 1920 1546 2180 {}
T {NUM unit 3} 1720 1882 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1980 0 0 {name=M5_num3_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 2080 0 0 {name=M5_num3_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 2180 0 0 {name=M5_num3_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1800 1950 1800 1920 {}
N 1800 2010 1800 2050 {}
N 1800 2110 1800 2150 {}
N 1800 1980 1806 1980 {}
N 1800 2080 1806 2080 {}
N 1800 2180 1806 2180 {}
N 1806 1920 1806 2180 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 1980 0 0 {name=M5_num3_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 2080 0 0 {name=M5_num3_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 2180 0 0 {name=M5_num3_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2060 1950 2060 1920 {}
N 2060 2010 2060 2050 {}
N 2060 2110 2060 2150 {}
N 2060 1980 2066 1980 {}
N 2060 2080 2066 2080 {}
N 2060 2180 2066 2180 {}
N 2066 1920 2066 2180 {}
T {NUM unit 4} 2240 1882 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1980 0 0 {name=M5_num4_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 2080 0 0 {name=M5_num4_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 2180 0 0 {name=M5_num4_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 1950 2320 1920 {}
N 2320 2010 2320 2050 {}
N 2320 2110 2320 2150 {}
N 2320 1980 2326 1980 {}
N 2320 2080 2326 2080 {}
N 2320 2180 2326 2180 {}
N 2326 1920 2326 2180 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 1980 0 0 {name=M5_num4_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 2080 0 0 {name=M5_num4_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 2180 0 0 {name=M5_num4_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2580 1950 2580 1920 {}
N 2580 2010 2580 2050 {}
N 2580 2110 2580 2150 {}
N 2580 1980 2586 1980 {}
N 2580 2080 2586 2080 {}
N 2580 2180 2586 2180 {}
N 2586 1920 2586 2180 {}
T {NUM unit 5} 2760 1882 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 1980 0 0 {name=M5_num5_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 2080 0 0 {name=M5_num5_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 2180 0 0 {name=M5_num5_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2840 1950 2840 1920 {}
N 2840 2010 2840 2050 {}
N 2840 2110 2840 2150 {}
N 2840 1980 2846 1980 {}
N 2840 2080 2846 2080 {}
N 2840 2180 2846 2180 {}
N 2846 1920 2846 2180 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 1980 0 0 {name=M5_num5_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 2080 0 0 {name=M5_num5_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 2180 0 0 {name=M5_num5_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3100 1950 3100 1920 {}
N 3100 2010 3100 2050 {}
N 3100 2110 3100 2150 {}
N 3100 1980 3106 1980 {}
N 3100 2080 3106 2080 {}
N 3100 2180 3106 2180 {}
N 3106 1920 3106 2180 {}
T {DEN unit 1} 3280 1882 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 1980 0 0 {name=M5_den1_left_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 2080 0 0 {name=M5_den1_left_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 2180 0 0 {name=M5_den1_left_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3360 1950 3360 1920 {}
N 3360 2010 3360 2050 {}
N 3360 2110 3360 2150 {}
N 3360 1980 3366 1980 {}
N 3360 2080 3366 2080 {}
N 3360 2180 3366 2180 {}
N 3366 1920 3366 2180 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 1980 0 0 {name=M5_den1_right_mirror1 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 2080 0 0 {name=M5_den1_right_mirror2 l=9u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 2180 0 0 {name=M5_den1_right_cascode l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3620 1950 3620 1920 {}
N 3620 2010 3620 2050 {}
N 3620 2110 3620 2150 {}
N 3620 1980 3626 1980 {}
N 3620 2080 3626 2080 {}
N 3620 2180 3626 2180 {}
N 3626 1920 3626 2180 {}
N 200 1980 200 2025 {}
N 460 1980 460 2025 {}
N 720 1980 720 2025 {}
N 980 1980 980 2025 {}
N 1240 1980 1240 2025 {}
N 1500 1980 1500 2025 {}
N 1760 1980 1760 2025 {}
N 2020 1980 2020 2025 {}
N 2280 1980 2280 2025 {}
N 2540 1980 2540 2025 {}
N 2800 1980 2800 2025 {}
N 3060 1980 3060 2025 {}
N 3320 1980 3320 2025 {}
N 3580 1980 3580 2025 {}
N 0 2025 3580 2025 {}
N 200 2080 200 2125 {}
N 460 2080 460 2125 {}
N 720 2080 720 2125 {}
N 980 2080 980 2125 {}
N 1240 2080 1240 2125 {}
N 1500 2080 1500 2125 {}
N 1760 2080 1760 2125 {}
N 2020 2080 2020 2125 {}
N 2280 2080 2280 2125 {}
N 2540 2080 2540 2125 {}
N 2800 2080 2800 2125 {}
N 3060 2080 3060 2125 {}
N 3320 2080 3320 2125 {}
N 3580 2080 3580 2125 {}
N 0 2125 3580 2125 {}
N 0 2025 0 2255 {}
N 0 2025 -40 2025 {}
C {lab_pin.sym} -40 2025 0 0 {name=l113 sig_type=std_logic lab=H5}
N 0 1920 3626 1920 {}
C {lab_pin.sym} 0 1920 0 0 {name=l114 sig_type=std_logic lab=VDD}
N 200 2180 200 2225 {}
N 240 2210 240 2255 {}
N 460 2180 460 2225 {}
N 500 2210 500 2255 {}
N 200 2225 460 2225 {}
C {lab_pin.sym} 200 2225 0 0 {name=l115 sig_type=std_logic lab=VCP_IN}
N 0 2255 500 2255 {}
N 720 2180 720 2225 {}
N 760 2210 760 2255 {}
N 980 2180 980 2225 {}
N 1020 2210 1020 2255 {}
N 720 2225 980 2225 {}
C {lab_pin.sym} 720 2225 0 0 {name=l116 sig_type=std_logic lab=VCP_OUT}
N 760 2255 1020 2255 {}
C {lab_pin.sym} 760 2255 0 0 {name=l117 sig_type=std_logic lab=NUM}
N 1240 2180 1240 2225 {}
N 1280 2210 1280 2255 {}
N 1500 2180 1500 2225 {}
N 1540 2210 1540 2255 {}
N 1240 2225 1500 2225 {}
C {lab_pin.sym} 1240 2225 0 0 {name=l118 sig_type=std_logic lab=VCP_OUT}
N 1280 2255 1540 2255 {}
C {lab_pin.sym} 1280 2255 0 0 {name=l119 sig_type=std_logic lab=NUM}
N 1760 2180 1760 2225 {}
N 1800 2210 1800 2255 {}
N 2020 2180 2020 2225 {}
N 2060 2210 2060 2255 {}
N 1760 2225 2020 2225 {}
C {lab_pin.sym} 1760 2225 0 0 {name=l120 sig_type=std_logic lab=VCP_OUT}
N 1800 2255 2060 2255 {}
C {lab_pin.sym} 1800 2255 0 0 {name=l121 sig_type=std_logic lab=NUM}
N 2280 2180 2280 2225 {}
N 2320 2210 2320 2255 {}
N 2540 2180 2540 2225 {}
N 2580 2210 2580 2255 {}
N 2280 2225 2540 2225 {}
C {lab_pin.sym} 2280 2225 0 0 {name=l122 sig_type=std_logic lab=VCP_OUT}
N 2320 2255 2580 2255 {}
C {lab_pin.sym} 2320 2255 0 0 {name=l123 sig_type=std_logic lab=NUM}
N 2800 2180 2800 2225 {}
N 2840 2210 2840 2255 {}
N 3060 2180 3060 2225 {}
N 3100 2210 3100 2255 {}
N 2800 2225 3060 2225 {}
C {lab_pin.sym} 2800 2225 0 0 {name=l124 sig_type=std_logic lab=VCP_OUT}
N 2840 2255 3100 2255 {}
C {lab_pin.sym} 2840 2255 0 0 {name=l125 sig_type=std_logic lab=NUM}
N 3320 2180 3320 2225 {}
N 3360 2210 3360 2255 {}
N 3580 2180 3580 2225 {}
N 3620 2210 3620 2255 {}
N 3320 2225 3580 2225 {}
C {lab_pin.sym} 3320 2225 0 0 {name=l126 sig_type=std_logic lab=VCP_OUT}
N 3360 2255 3620 2255 {}
C {lab_pin.sym} 3360 2255 0 0 {name=l127 sig_type=std_logic lab=DEN}
C {lab_pin.sym} 240 2010 0 0 {name=l128 sig_type=std_logic lab=scaler5_in_left_mirror1 hide_texts=true}
C {lab_pin.sym} 240 2110 0 0 {name=l129 sig_type=std_logic lab=scaler5_in_left_mirror2 hide_texts=true}
C {lab_pin.sym} 500 2010 0 0 {name=l130 sig_type=std_logic lab=scaler5_in_right_mirror1 hide_texts=true}
C {lab_pin.sym} 500 2110 0 0 {name=l131 sig_type=std_logic lab=scaler5_in_right_mirror2 hide_texts=true}
C {lab_pin.sym} 760 2010 0 0 {name=l132 sig_type=std_logic lab=scaler5_num1_left_mirror1 hide_texts=true}
C {lab_pin.sym} 760 2110 0 0 {name=l133 sig_type=std_logic lab=scaler5_num1_left_mirror2 hide_texts=true}
C {lab_pin.sym} 1020 2010 0 0 {name=l134 sig_type=std_logic lab=scaler5_num1_right_mirror1 hide_texts=true}
C {lab_pin.sym} 1020 2110 0 0 {name=l135 sig_type=std_logic lab=scaler5_num1_right_mirror2 hide_texts=true}
C {lab_pin.sym} 1280 2010 0 0 {name=l136 sig_type=std_logic lab=scaler5_num2_left_mirror1 hide_texts=true}
C {lab_pin.sym} 1280 2110 0 0 {name=l137 sig_type=std_logic lab=scaler5_num2_left_mirror2 hide_texts=true}
C {lab_pin.sym} 1540 2010 0 0 {name=l138 sig_type=std_logic lab=scaler5_num2_right_mirror1 hide_texts=true}
C {lab_pin.sym} 1540 2110 0 0 {name=l139 sig_type=std_logic lab=scaler5_num2_right_mirror2 hide_texts=true}
C {lab_pin.sym} 1800 2010 0 0 {name=l140 sig_type=std_logic lab=scaler5_num3_left_mirror1 hide_texts=true}
C {lab_pin.sym} 1800 2110 0 0 {name=l141 sig_type=std_logic lab=scaler5_num3_left_mirror2 hide_texts=true}
C {lab_pin.sym} 2060 2010 0 0 {name=l142 sig_type=std_logic lab=scaler5_num3_right_mirror1 hide_texts=true}
C {lab_pin.sym} 2060 2110 0 0 {name=l143 sig_type=std_logic lab=scaler5_num3_right_mirror2 hide_texts=true}
C {lab_pin.sym} 2320 2010 0 0 {name=l144 sig_type=std_logic lab=scaler5_num4_left_mirror1 hide_texts=true}
C {lab_pin.sym} 2320 2110 0 0 {name=l145 sig_type=std_logic lab=scaler5_num4_left_mirror2 hide_texts=true}
C {lab_pin.sym} 2580 2010 0 0 {name=l146 sig_type=std_logic lab=scaler5_num4_right_mirror1 hide_texts=true}
C {lab_pin.sym} 2580 2110 0 0 {name=l147 sig_type=std_logic lab=scaler5_num4_right_mirror2 hide_texts=true}
C {lab_pin.sym} 2840 2010 0 0 {name=l148 sig_type=std_logic lab=scaler5_num5_left_mirror1 hide_texts=true}
C {lab_pin.sym} 2840 2110 0 0 {name=l149 sig_type=std_logic lab=scaler5_num5_left_mirror2 hide_texts=true}
C {lab_pin.sym} 3100 2010 0 0 {name=l150 sig_type=std_logic lab=scaler5_num5_right_mirror1 hide_texts=true}
C {lab_pin.sym} 3100 2110 0 0 {name=l151 sig_type=std_logic lab=scaler5_num5_right_mirror2 hide_texts=true}
C {lab_pin.sym} 3360 2010 0 0 {name=l152 sig_type=std_logic lab=scaler5_den1_left_mirror1 hide_texts=true}
C {lab_pin.sym} 3360 2110 0 0 {name=l153 sig_type=std_logic lab=scaler5_den1_left_mirror2 hide_texts=true}
C {lab_pin.sym} 3620 2010 0 0 {name=l154 sig_type=std_logic lab=scaler5_den1_right_mirror1 hide_texts=true}
C {lab_pin.sym} 3620 2110 0 0 {name=l155 sig_type=std_logic lab=scaler5_den1_right_mirror2 hide_texts=true}
