v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -720 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -720 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -720 80 0 0 {name=p3 lab=NUM}
C {iopin.sym} -720 120 0 0 {name=p4 lab=DEN}
C {iopin.sym} -720 160 0 0 {name=p5 lab=Y}
C {iopin.sym} -720 200 0 0 {name=p6 lab=P}
C {iopin.sym} -720 240 0 0 {name=p7 lab=B}
C {iopin.sym} -720 280 0 0 {name=p8 lab=E}
C {iopin.sym} -720 320 0 0 {name=p9 lab=XF}
C {iopin.sym} -720 360 0 0 {name=p10 lab=YF}
C {iopin.sym} -720 400 0 0 {name=p11 lab=WF}
C {iopin.sym} -720 440 0 0 {name=p12 lab=OUT}
C {iopin.sym} -720 480 0 0 {name=p13 lab=VCPO}
C {iopin.sym} -720 520 0 0 {name=p14 lab=VCN}
C {iopin.sym} -720 560 0 0 {name=p15 lab=READY}
C {iopin.sym} -720 600 0 0 {name=p16 lab=RUN}
T {translinear loop: QX QY = QW QO, with the followers DX, DY and DW} -300 -90 0 0 0.4 0.4 {}
N -380 0 1760 0 {}
C {lab_pin.sym} -380 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -466 760 1846 760 {}
C {lab_pin.sym} 690 760 0 0 {name=l2 sig_type=std_logic lab=VSS}
N -240 670 -240 760 {}
N 1620 670 1620 760 {}
N 400 400 300 400 {}
C {lab_pin.sym} 300 400 0 0 {name=l3 sig_type=std_logic lab=VSS}
N -240 640 -340 640 {}
C {lab_pin.sym} -340 640 0 0 {name=l4 sig_type=std_logic lab=VSS}
N 980 400 1060 400 {}
C {lab_pin.sym} 1060 400 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 1620 640 1700 640 {}
C {lab_pin.sym} 1700 640 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 400 430 400 640 {}
N 400 640 -60 640 {}
N -60 640 -200 640 {}
N 220 570 220 615 {}
C {lab_pin.sym} 220 615 0 0 {name=l7 sig_type=std_logic lab=B}
N -60 150 -60 640 {}
N 80 640 80 700 {}
C {lab_pin.sym} 80 700 0 0 {name=l8 sig_type=std_logic lab=P}
N 260 540 280 540 {}
C {lab_pin.sym} 280 540 0 1 {name=l9 sig_type=std_logic lab=ready_n}
N 220 540 214 540 {}
N 214 540 214 585 {}
C {lab_pin.sym} 214 585 0 0 {name=l10 sig_type=std_logic lab=VSS}
N -240 610 -240 400 {}
N -240 400 -240 300 {}
N -240 300 -240 200 {}
N -240 200 -220 200 {}
N -240 300 -340 300 {}
N -240 400 -460 400 {}
N -460 400 -460 670 {}
C {lab_pin.sym} -460 400 0 0 {name=l11 sig_type=std_logic lab=NUM}
N -460 730 -460 745 {}
C {lab_pin.sym} -460 745 0 0 {name=l12 sig_type=std_logic lab=P}
N -460 700 -466 700 {}
N -466 700 -466 760 {}
N -420 700 -400 700 {}
C {lab_pin.sym} -400 700 0 1 {name=l13 sig_type=std_logic lab=run_n}
N -380 330 -380 300 {}
N -380 300 -380 270 {}
N -380 270 -380 0 {}
N -180 230 -180 270 {}
C {lab_pin.sym} -180 270 0 1 {name=l14 sig_type=std_logic lab=VSS}
N -180 200 -174 200 {}
N -174 200 -174 170 {}
N -174 170 -180 170 {}
N -180 170 -180 120 {}
N -180 120 -100 120 {}
N -180 120 -180 60 {}
C {lab_pin.sym} -180 60 0 0 {name=l15 sig_type=std_logic lab=XF}
N -60 90 -60 0 {}
N -60 120 -54 120 {}
N -54 120 -54 165 {}
C {lab_pin.sym} -54 165 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 400 370 400 300 {}
N 220 300 500 300 {}
N 500 300 500 200 {}
N 500 200 540 200 {}
N 220 510 220 300 {}
C {lab_pin.sym} 220 300 0 0 {name=l17 sig_type=std_logic lab=Y}
N 220 120 260 120 {}
N 260 120 260 300 {}
N 180 150 180 120 {}
N 180 120 180 90 {}
N 180 90 180 0 {}
N 580 230 580 270 {}
C {lab_pin.sym} 580 270 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 580 200 586 200 {}
N 586 200 586 170 {}
N 586 170 580 170 {}
N 580 170 580 120 {}
N 580 120 720 120 {}
N 580 120 580 60 {}
C {lab_pin.sym} 580 60 0 0 {name=l19 sig_type=std_logic lab=YF}
N 760 90 760 0 {}
N 760 120 766 120 {}
N 766 120 766 165 {}
C {lab_pin.sym} 766 165 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 440 400 760 400 {}
N 760 400 940 400 {}
N 760 150 760 400 {}
N 700 400 700 470 {}
C {lab_pin.sym} 700 470 0 0 {name=l21 sig_type=std_logic lab=B}
N 980 370 980 350 {}
N 980 350 980 330 {}
N 980 350 1160 350 {}
N 1160 350 1160 510 {}
C {lab_pin.sym} 980 350 0 0 {name=l22 sig_type=std_logic lab=oc hide_texts=true}
N 940 300 880 300 {}
C {lab_pin.sym} 880 300 0 0 {name=l23 sig_type=std_logic lab=VCN}
N 980 270 980 230 {}
C {lab_pin.sym} 980 230 0 1 {name=l24 sig_type=std_logic lab=oin}
N 980 300 986 300 {}
N 986 300 986 255 {}
C {lab_pin.sym} 986 255 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 980 430 980 640 {}
N 980 640 1160 640 {}
N 1160 640 1440 640 {}
N 1440 640 1580 640 {}
N 1160 570 1160 640 {}
N 1440 150 1440 640 {}
N 1300 640 1300 700 {}
C {lab_pin.sym} 1300 700 0 0 {name=l26 sig_type=std_logic lab=E}
N 1120 540 1100 540 {}
C {lab_pin.sym} 1100 540 0 0 {name=l27 sig_type=std_logic lab=run_n}
N 1160 540 1166 540 {}
N 1166 540 1166 585 {}
C {lab_pin.sym} 1166 585 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 1620 610 1620 400 {}
N 1620 400 1620 300 {}
N 1620 300 1620 200 {}
N 1620 200 1600 200 {}
N 1620 300 1720 300 {}
N 1620 400 1840 400 {}
N 1840 400 1840 670 {}
C {lab_pin.sym} 1840 400 0 1 {name=l29 sig_type=std_logic lab=DEN}
N 1840 730 1840 745 {}
C {lab_pin.sym} 1840 745 0 1 {name=l30 sig_type=std_logic lab=E}
N 1840 700 1846 700 {}
N 1846 700 1846 760 {}
N 1800 700 1780 700 {}
C {lab_pin.sym} 1780 700 0 0 {name=l31 sig_type=std_logic lab=run_n}
N 1760 330 1760 300 {}
N 1760 300 1760 270 {}
N 1760 270 1760 0 {}
N 1560 230 1560 270 {}
C {lab_pin.sym} 1560 270 0 0 {name=l32 sig_type=std_logic lab=VSS}
N 1560 200 1554 200 {}
N 1554 200 1554 170 {}
N 1554 170 1560 170 {}
N 1560 170 1560 120 {}
N 1560 120 1480 120 {}
N 1560 120 1560 60 {}
C {lab_pin.sym} 1560 60 0 1 {name=l33 sig_type=std_logic lab=WF}
N 1440 90 1440 0 {}
N 1440 120 1434 120 {}
N 1434 120 1434 165 {}
C {lab_pin.sym} 1434 165 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {power-up clamps' drive from READY} -480 910 0 0 0.4 0.4 {}
N -300 980 -300 950 {}
C {lab_pin.sym} -300 950 0 1 {name=l35 sig_type=std_logic lab=VDD}
N -300 1010 -294 1010 {}
N -294 1010 -294 980 {}
N -294 980 -300 980 {}
N -300 1160 -300 1190 {}
C {lab_pin.sym} -300 1190 0 1 {name=l36 sig_type=std_logic lab=VSS}
N -300 1130 -294 1130 {}
N -294 1130 -294 1160 {}
N -294 1160 -300 1160 {}
N -340 1010 -380 1010 {}
N -380 1010 -380 1130 {}
N -380 1130 -340 1130 {}
N -380 1070 -440 1070 {}
C {lab_pin.sym} -440 1070 0 0 {name=l37 sig_type=std_logic lab=READY}
N -300 1040 -300 1070 {}
N -300 1070 -300 1100 {}
N -300 1070 -220 1070 {}
C {lab_pin.sym} -220 1070 0 1 {name=l38 sig_type=std_logic lab=ready_n}
T {power-up clamps' drive from RUN} -480 1240 0 0 0.4 0.4 {}
N -300 1310 -300 1280 {}
C {lab_pin.sym} -300 1280 0 1 {name=l39 sig_type=std_logic lab=VDD}
N -300 1340 -294 1340 {}
N -294 1340 -294 1310 {}
N -294 1310 -300 1310 {}
N -300 1490 -300 1520 {}
C {lab_pin.sym} -300 1520 0 1 {name=l40 sig_type=std_logic lab=VSS}
N -300 1460 -294 1460 {}
N -294 1460 -294 1490 {}
N -294 1490 -300 1490 {}
N -340 1340 -380 1340 {}
N -380 1340 -380 1460 {}
N -380 1460 -340 1460 {}
N -380 1400 -440 1400 {}
C {lab_pin.sym} -440 1400 0 0 {name=l41 sig_type=std_logic lab=RUN}
N -300 1370 -300 1400 {}
N -300 1400 -300 1430 {}
N -300 1400 -220 1400 {}
C {lab_pin.sym} -220 1400 0 1 {name=l42 sig_type=std_logic lab=run_n}
T {output mirror: 1:1 wide-swing cascode on VCPO, the diode side PI on the left and PO on the right} 0 780 0 0 0.4 0.4 {}
N 120 890 120 870 {}
N 120 950 120 990 {}
C {lab_pin.sym} 120 950 0 0 {name=l43 sig_type=std_logic lab=PI_1_1 hide_texts=true}
N 120 920 126 920 {}
N 120 1020 126 1020 {}
N 126 870 126 1020 {}
N 360 890 360 870 {}
N 360 950 360 990 {}
C {lab_pin.sym} 360 950 0 0 {name=l44 sig_type=std_logic lab=PI_2_1 hide_texts=true}
N 360 920 366 920 {}
N 360 1020 366 1020 {}
N 366 870 366 1020 {}
N 450 890 450 870 {}
N 450 950 450 990 {}
C {lab_pin.sym} 450 950 0 0 {name=l45 sig_type=std_logic lab=PI_3_1 hide_texts=true}
N 450 920 456 920 {}
N 450 1020 456 1020 {}
N 456 870 456 1020 {}
N 540 890 540 870 {}
N 540 950 540 990 {}
C {lab_pin.sym} 540 950 0 0 {name=l46 sig_type=std_logic lab=PI_4_1 hide_texts=true}
N 540 920 546 920 {}
N 540 1020 546 1020 {}
N 546 870 546 1020 {}
N 630 890 630 870 {}
N 630 950 630 990 {}
C {lab_pin.sym} 630 950 0 0 {name=l47 sig_type=std_logic lab=PI_5_1 hide_texts=true}
N 630 920 636 920 {}
N 630 1020 636 1020 {}
N 636 870 636 1020 {}
N 720 890 720 870 {}
N 720 950 720 990 {}
C {lab_pin.sym} 720 950 0 0 {name=l48 sig_type=std_logic lab=PI_6_1 hide_texts=true}
N 720 920 726 920 {}
N 720 1020 726 1020 {}
N 726 870 726 1020 {}
N 810 890 810 870 {}
N 810 950 810 990 {}
C {lab_pin.sym} 810 950 0 0 {name=l49 sig_type=std_logic lab=PI_7_1 hide_texts=true}
N 810 920 816 920 {}
N 810 1020 816 1020 {}
N 816 870 816 1020 {}
N 900 890 900 870 {}
N 900 950 900 990 {}
C {lab_pin.sym} 900 950 0 0 {name=l50 sig_type=std_logic lab=PI_8_1 hide_texts=true}
N 900 920 906 920 {}
N 900 1020 906 1020 {}
N 906 870 906 1020 {}
N 40 870 906 870 {}
C {lab_pin.sym} 40 870 0 0 {name=l51 sig_type=std_logic lab=VDD}
N 80 920 80 965 {}
N 320 920 320 965 {}
N 410 920 410 965 {}
N 500 920 500 965 {}
N 590 920 590 965 {}
N 680 920 680 965 {}
N 770 920 770 965 {}
N 860 920 860 965 {}
N 40 965 860 965 {}
C {lab_pin.sym} 40 965 0 0 {name=l52 sig_type=std_logic lab=oin}
N 80 1020 80 1065 {}
N 320 1020 320 1065 {}
N 410 1020 410 1065 {}
N 500 1020 500 1065 {}
N 590 1020 590 1065 {}
N 680 1020 680 1065 {}
N 770 1020 770 1065 {}
N 860 1020 860 1065 {}
N 40 1065 860 1065 {}
C {lab_pin.sym} 40 1065 0 0 {name=l53 sig_type=std_logic lab=VCPO}
N 120 1050 120 1095 {}
N 360 1050 360 1095 {}
N 450 1050 450 1095 {}
N 540 1050 540 1095 {}
N 630 1050 630 1095 {}
N 720 1050 720 1095 {}
N 810 1050 810 1095 {}
N 900 1050 900 1095 {}
N 40 1095 900 1095 {}
C {lab_pin.sym} 40 1095 0 0 {name=l54 sig_type=std_logic lab=oin}
T {8 chains, each drawn as the first} 60 830 0 0 0.3 0.3 {}
N 1050 890 1050 870 {}
N 1050 950 1050 990 {}
C {lab_pin.sym} 1050 950 0 0 {name=l55 sig_type=std_logic lab=PO_1_1 hide_texts=true}
N 1050 920 1056 920 {}
N 1050 1020 1056 1020 {}
N 1056 870 1056 1020 {}
N 1290 890 1290 870 {}
N 1290 950 1290 990 {}
C {lab_pin.sym} 1290 950 0 0 {name=l56 sig_type=std_logic lab=PO_2_1 hide_texts=true}
N 1290 920 1296 920 {}
N 1290 1020 1296 1020 {}
N 1296 870 1296 1020 {}
N 1380 890 1380 870 {}
N 1380 950 1380 990 {}
C {lab_pin.sym} 1380 950 0 0 {name=l57 sig_type=std_logic lab=PO_3_1 hide_texts=true}
N 1380 920 1386 920 {}
N 1380 1020 1386 1020 {}
N 1386 870 1386 1020 {}
N 1470 890 1470 870 {}
N 1470 950 1470 990 {}
C {lab_pin.sym} 1470 950 0 0 {name=l58 sig_type=std_logic lab=PO_4_1 hide_texts=true}
N 1470 920 1476 920 {}
N 1470 1020 1476 1020 {}
N 1476 870 1476 1020 {}
N 1560 890 1560 870 {}
N 1560 950 1560 990 {}
C {lab_pin.sym} 1560 950 0 0 {name=l59 sig_type=std_logic lab=PO_5_1 hide_texts=true}
N 1560 920 1566 920 {}
N 1560 1020 1566 1020 {}
N 1566 870 1566 1020 {}
N 1650 890 1650 870 {}
N 1650 950 1650 990 {}
C {lab_pin.sym} 1650 950 0 0 {name=l60 sig_type=std_logic lab=PO_6_1 hide_texts=true}
N 1650 920 1656 920 {}
N 1650 1020 1656 1020 {}
N 1656 870 1656 1020 {}
N 1740 890 1740 870 {}
N 1740 950 1740 990 {}
C {lab_pin.sym} 1740 950 0 0 {name=l61 sig_type=std_logic lab=PO_7_1 hide_texts=true}
N 1740 920 1746 920 {}
N 1740 1020 1746 1020 {}
N 1746 870 1746 1020 {}
N 1830 890 1830 870 {}
N 1830 950 1830 990 {}
C {lab_pin.sym} 1830 950 0 0 {name=l62 sig_type=std_logic lab=PO_8_1 hide_texts=true}
N 1830 920 1836 920 {}
N 1830 1020 1836 1020 {}
N 1836 870 1836 1020 {}
N 970 870 1836 870 {}
C {lab_pin.sym} 970 870 0 0 {name=l63 sig_type=std_logic lab=VDD}
N 1010 920 1010 965 {}
N 1250 920 1250 965 {}
N 1340 920 1340 965 {}
N 1430 920 1430 965 {}
N 1520 920 1520 965 {}
N 1610 920 1610 965 {}
N 1700 920 1700 965 {}
N 1790 920 1790 965 {}
N 970 965 1790 965 {}
C {lab_pin.sym} 970 965 0 0 {name=l64 sig_type=std_logic lab=oin}
N 1010 1020 1010 1065 {}
N 1250 1020 1250 1065 {}
N 1340 1020 1340 1065 {}
N 1430 1020 1430 1065 {}
N 1520 1020 1520 1065 {}
N 1610 1020 1610 1065 {}
N 1700 1020 1700 1065 {}
N 1790 1020 1790 1065 {}
N 970 1065 1790 1065 {}
C {lab_pin.sym} 970 1065 0 0 {name=l65 sig_type=std_logic lab=VCPO}
N 1050 1050 1050 1095 {}
N 1290 1050 1290 1095 {}
N 1380 1050 1380 1095 {}
N 1470 1050 1470 1095 {}
N 1560 1050 1560 1095 {}
N 1650 1050 1650 1095 {}
N 1740 1050 1740 1095 {}
N 1830 1050 1830 1095 {}
N 970 1095 1830 1095 {}
C {lab_pin.sym} 970 1095 0 0 {name=l66 sig_type=std_logic lab=OUT}
T {8 chains, each drawn as the first} 990 830 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -220 640 0 1 {name=QX[1:84] Nx=1 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 420 400 0 1 {name=QY[1:40] Nx=1 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1600 640 0 0 {name=QW[1:56] Nx=1 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 960 400 0 0 {name=QO[1:60] Nx=1 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 200 0 0 {name=MDXP w=50u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 120 0 0 {name=MDXN w=20u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 200 0 0 {name=MDYP w=50u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 120 0 0 {name=MDYN w=50u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 200 0 1 {name=MDWP w=50u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 120 0 1 {name=MDWN w=10u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 300 0 1 {name=MCA[1:2] w=10u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 120 0 1 {name=MCY[1:3] w=10u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 300 0 0 {name=MCW[1:7] w=10u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 300 0 0 {name=MCL[1:5] w=6u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 920 0 0 {name=MPI_1_mirror1 w=6u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1020 0 0 {name=MPI_1_cascode w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 920 0 0 {name=MPI_2_mirror1 w=6u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 1020 0 0 {name=MPI_2_cascode w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 430 920 0 0 {name=MPI_3_mirror1 w=6u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 430 1020 0 0 {name=MPI_3_cascode w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 920 0 0 {name=MPI_4_mirror1 w=6u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1020 0 0 {name=MPI_4_cascode w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 610 920 0 0 {name=MPI_5_mirror1 w=6u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 610 1020 0 0 {name=MPI_5_cascode w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 920 0 0 {name=MPI_6_mirror1 w=6u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1020 0 0 {name=MPI_6_cascode w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 790 920 0 0 {name=MPI_7_mirror1 w=6u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 790 1020 0 0 {name=MPI_7_cascode w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 920 0 0 {name=MPI_8_mirror1 w=6u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 1020 0 0 {name=MPI_8_cascode w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1030 920 0 0 {name=MPO_1_mirror1 w=6u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1030 1020 0 0 {name=MPO_1_cascode w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1270 920 0 0 {name=MPO_2_mirror1 w=6u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1270 1020 0 0 {name=MPO_2_cascode w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 920 0 0 {name=MPO_3_mirror1 w=6u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1020 0 0 {name=MPO_3_cascode w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 920 0 0 {name=MPO_4_mirror1 w=6u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 1020 0 0 {name=MPO_4_cascode w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 920 0 0 {name=MPO_5_mirror1 w=6u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 1020 0 0 {name=MPO_5_cascode w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1630 920 0 0 {name=MPO_6_mirror1 w=6u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1630 1020 0 0 {name=MPO_6_cascode w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 920 0 0 {name=MPO_7_mirror1 w=6u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 1020 0 0 {name=MPO_7_cascode w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1810 920 0 0 {name=MPO_8_mirror1 w=6u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1810 1020 0 0 {name=MPO_8_cascode w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 1010 0 0 {name=MYIP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 1130 0 0 {name=MYIN w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 1340 0 0 {name=MRIP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 1460 0 0 {name=MRIN w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 540 0 1 {name=MHY w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -440 700 0 1 {name=MHA w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 700 0 0 {name=MHW w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 540 0 0 {name=MHO w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
