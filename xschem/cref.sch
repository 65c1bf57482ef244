v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=T0}
C {iopin.sym} -400 120 0 0 {name=p4 lab=T1}
C {iopin.sym} -400 160 0 0 {name=p5 lab=T2}
C {iopin.sym} -400 200 0 0 {name=p6 lab=T3}
C {iopin.sym} -400 240 0 0 {name=p7 lab=IY}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VCP_IN}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VCP_OUT}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VCPO}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VCN}
C {iopin.sym} -400 440 0 0 {name=p12 lab=IDXN}
C {iopin.sym} -400 480 0 0 {name=p13 lab=IDXP}
C {iopin.sym} -400 520 0 0 {name=p14 lab=IDYN}
C {iopin.sym} -400 560 0 0 {name=p15 lab=IDYP}
C {iopin.sym} -400 600 0 0 {name=p16 lab=IDWN}
C {iopin.sym} -400 640 0 0 {name=p17 lab=IDWP}
C {iopin.sym} -400 680 0 0 {name=p18 lab=READY}
C {iopin.sym} -400 720 0 0 {name=p19 lab=RUN}
N 100 140 100 110 {}
N 60 170 60 230 {}
N 420 140 420 110 {}
N -20 110 420 110 {}
N -20 230 60 230 {}
N -20 110 -20 230 {}
C {lab_pin.sym} -20 230 0 0 {name=l1 sig_type=std_logic lab=a}
N 100 200 100 255 {}
N 100 170 140 170 {}
N 140 170 140 255 {}
N 260 200 260 255 {}
N 260 170 300 170 {}
N 300 170 300 255 {}
N 420 200 420 255 {}
N 620 200 620 255 {}
N 100 255 620 255 {}
C {lab_pin.sym} 100 255 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 260 140 260 85 {}
N 220 170 220 280 {}
N 820 200 820 280 {}
N -40 85 260 85 {}
N -40 280 820 280 {}
N -40 85 -40 280 {}
C {lab_pin.sym} -40 280 0 0 {name=l3 sig_type=std_logic lab=c hide_texts=true}
N 620 140 620 60 {}
N 820 140 820 60 {}
N 620 60 820 60 {}
C {lab_pin.sym} 620 60 0 0 {name=l4 sig_type=std_logic lab=b}
T {core: Vbe/R1 + dVbe/R2} -60 0 0 0 0.4 0.4 {}
N 145 710 145 740 {}
N 645 650 645 620 {}
N 605 680 605 740 {}
N 855 680 855 740 {}
N -20 740 855 740 {}
N -20 620 645 620 {}
N -20 620 -20 740 {}
C {lab_pin.sym} -20 740 0 0 {name=l5 sig_type=std_logic lab=amp_d hide_texts=true}
N 105 680 105 765 {}
C {lab_pin.sym} 105 765 0 0 {name=l6 sig_type=std_logic lab=a}
N 145 650 145 595 {}
N 395 650 395 595 {}
N 145 595 395 595 {}
C {lab_pin.sym} 145 595 0 0 {name=l7 sig_type=std_logic lab=tail}
N 145 680 151 680 {}
N 151 680 151 790 {}
N 395 680 401 680 {}
N 401 680 401 790 {}
N 151 790 401 790 {}
C {lab_pin.sym} 151 790 0 0 {name=l8 sig_type=std_logic lab=VDD}
N 395 710 395 815 {}
N 895 650 895 570 {}
N 1105 680 1105 815 {}
N 1355 680 1355 815 {}
N -40 815 1355 815 {}
N -40 570 895 570 {}
N -40 570 -40 815 {}
C {lab_pin.sym} -40 815 0 0 {name=l9 sig_type=std_logic lab=amp_o hide_texts=true}
N 355 680 355 840 {}
C {lab_pin.sym} 355 840 0 0 {name=l10 sig_type=std_logic lab=b}
N 645 710 645 865 {}
N 645 680 651 680 {}
N 651 680 651 865 {}
N 895 710 895 865 {}
N 895 680 901 680 {}
N 901 680 901 865 {}
N 1145 710 1145 865 {}
N 1145 680 1151 680 {}
N 1151 680 1151 865 {}
N 1395 650 1395 545 {}
N 1395 710 1395 865 {}
N 1395 680 1401 680 {}
N 1401 680 1401 865 {}
N -60 865 1401 865 {}
N -60 545 1395 545 {}
N -60 545 -60 865 {}
C {lab_pin.sym} -60 865 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 1145 650 1145 520 {}
C {lab_pin.sym} 1145 520 0 0 {name=l12 sig_type=std_logic lab=pg}
T {amplifier: pMOS pair on A and B, nMOS load, control of the master} -80 460 0 0 0.4 0.4 {}
N 145 1295 145 1325 {bus=true}
C {lab_pin.sym} 145 1325 0 0 {name=l13 sig_type=std_logic lab=su_1,su_2,su_3,su hide_texts=true}
N 105 1265 105 1350 {}
N 395 1295 395 1350 {}
N 395 1265 401 1265 {}
N 401 1265 401 1350 {}
N 645 1295 645 1350 {}
N 645 1265 651 1265 {}
N 651 1265 651 1350 {}
N 895 1295 895 1350 {}
N 895 1265 901 1265 {}
N 901 1265 901 1350 {}
N 1145 1295 1145 1350 {}
N 1145 1265 1151 1265 {}
N 1151 1265 1151 1350 {}
N 105 1350 1151 1350 {}
C {lab_pin.sym} 105 1350 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 145 1235 145 1205 {bus=true}
C {lab_pin.sym} 145 1205 0 0 {name=l15 sig_type=std_logic lab=VDD,su_1,su_2,su_3}
N 145 1265 151 1265 {}
N 151 1265 151 1375 {}
C {lab_pin.sym} 151 1375 0 0 {name=l16 sig_type=std_logic lab=VDD}
N 395 1235 395 1180 {}
C {lab_pin.sym} 395 1180 0 0 {name=l17 sig_type=std_logic lab=pg}
N 355 1265 355 1400 {}
N 605 1265 605 1400 {}
N 855 1265 855 1400 {}
N 1145 1235 1145 1155 {}
N -20 1400 855 1400 {}
N -20 1155 1145 1155 {}
N -20 1155 -20 1400 {}
C {lab_pin.sym} -20 1400 0 0 {name=l18 sig_type=std_logic lab=su hide_texts=true}
N 645 1235 645 1130 {}
C {lab_pin.sym} 645 1130 0 0 {name=l19 sig_type=std_logic lab=VCP_IN}
N 895 1235 895 1105 {}
C {lab_pin.sym} 895 1105 0 0 {name=l20 sig_type=std_logic lab=ready_d}
N 1105 1265 1105 1425 {}
C {lab_pin.sym} 1105 1425 0 0 {name=l21 sig_type=std_logic lab=a}
T {start-up: kicks the master until the bias line carries current} -40 1045 0 0 0.4 0.4 {}
N 145 1795 145 1765 {}
N 105 1825 105 1885 {}
N 605 1825 605 1885 {}
N 855 1825 855 1885 {}
N 1105 1825 1105 1885 {}
N -20 1765 145 1765 {}
N -20 1885 1105 1885 {}
N -20 1765 -20 1885 {}
C {lab_pin.sym} -20 1885 0 0 {name=l22 sig_type=std_logic lab=nbg}
N 145 1855 145 1910 {}
N 145 1825 151 1825 {}
N 151 1825 151 1910 {}
N 395 1855 395 1910 {}
N 395 1825 401 1825 {}
N 401 1825 401 1910 {}
N 645 1855 645 1910 {}
N 645 1825 651 1825 {}
N 651 1825 651 1910 {}
N 895 1855 895 1910 {}
N 895 1825 901 1825 {}
N 901 1825 901 1910 {}
N 1145 1855 1145 1910 {}
N 1145 1825 1151 1825 {}
N 1151 1825 1151 1910 {}
N 145 1910 1151 1910 {}
C {lab_pin.sym} 145 1910 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 395 1795 395 1740 {}
N 355 1825 355 1935 {}
N -40 1740 395 1740 {}
N -40 1935 355 1935 {}
N -40 1740 -40 1935 {}
C {lab_pin.sym} -40 1935 0 0 {name=l24 sig_type=std_logic lab=vbcn}
N 645 1795 645 1715 {}
C {lab_pin.sym} 645 1715 0 0 {name=l25 sig_type=std_logic lab=IDXN}
N 895 1795 895 1690 {}
C {lab_pin.sym} 895 1690 0 0 {name=l26 sig_type=std_logic lab=IDYN}
N 1145 1795 1145 1665 {}
C {lab_pin.sym} 1145 1665 0 0 {name=l27 sig_type=std_logic lab=IDWN}
T {bias lines nbg and vbcn, and the sinks of the follower currents} -60 1605 0 0 0.4 0.4 {}
N 145 2365 145 2395 {}
N 105 2335 105 2395 {}
N 395 2305 395 2275 {}
N -20 2395 145 2395 {}
N -20 2275 395 2275 {}
N -20 2275 -20 2395 {}
C {lab_pin.sym} -20 2395 0 0 {name=l28 sig_type=std_logic lab=VCPO}
N 145 2305 145 2250 {}
N 145 2335 151 2335 {}
N 151 2335 151 2420 {}
N -40 2250 145 2250 {}
N -40 2420 151 2420 {}
N -40 2250 -40 2420 {}
C {lab_pin.sym} -40 2420 0 0 {name=l29 sig_type=std_logic lab=VDD}
N 355 2335 355 2445 {}
C {lab_pin.sym} 355 2445 0 0 {name=l30 sig_type=std_logic lab=nbg}
N 395 2365 395 2470 {}
N 395 2335 401 2335 {}
N 401 2335 401 2470 {}
N 645 2335 651 2335 {}
N 651 2335 651 2470 {}
N 850 2335 890 2335 {}
N 890 2335 890 2470 {}
N 1010 2365 1010 2470 {}
N 1010 2335 1050 2335 {}
N 1050 2335 1050 2470 {}
N 395 2470 1050 2470 {}
C {lab_pin.sym} 395 2470 0 0 {name=l31 sig_type=std_logic lab=VSS}
N 645 2305 645 2225 {}
N 605 2335 605 2495 {}
N -60 2225 645 2225 {}
N -60 2495 605 2495 {}
N -60 2225 -60 2495 {}
C {lab_pin.sym} -60 2495 0 0 {name=l32 sig_type=std_logic lab=VCN}
N 645 2365 645 2520 {}
N 850 2305 850 2200 {}
N 810 2335 810 2520 {}
N -80 2520 810 2520 {}
N -80 2200 850 2200 {}
N -80 2200 -80 2520 {}
C {lab_pin.sym} -80 2520 0 0 {name=l33 sig_type=std_logic lab=vcn_q hide_texts=true}
N 850 2365 850 2545 {}
N 1010 2305 1010 2175 {}
N 970 2335 970 2545 {}
N -100 2545 970 2545 {}
N -100 2175 1010 2175 {}
N -100 2175 -100 2545 {}
C {lab_pin.sym} -100 2545 0 0 {name=l34 sig_type=std_logic lab=vcn_r hide_texts=true}
T {output mirror cascode bias VCPO and clamp bias VCN} -120 2115 0 0 0.4 0.4 {}
N 145 2975 145 3005 {}
N 105 2945 105 3005 {}
N 395 2915 395 2885 {}
N -20 3005 145 3005 {}
N -20 2885 395 2885 {}
N -20 2885 -20 3005 {}
C {lab_pin.sym} -20 3005 0 0 {name=l35 sig_type=std_logic lab=vcp_in_mid hide_texts=true}
N 145 2915 145 2860 {}
N 145 2945 151 2945 {}
N 151 2945 151 3030 {}
N 395 2945 401 2945 {}
N 401 2945 401 3030 {}
N 895 2915 895 2860 {}
N 895 2945 901 2945 {}
N 901 2945 901 3030 {}
N 1145 2945 1151 2945 {}
N 1151 2945 1151 3030 {}
N 1645 2915 1645 2860 {}
N 1645 2945 1651 2945 {}
N 1651 2945 1651 3030 {}
N 1895 2975 1895 3030 {}
N 1895 2915 1895 2860 {}
N 1895 2945 1901 2945 {}
N 1901 2945 1901 3030 {}
N -40 2860 1895 2860 {}
N -40 3030 1901 3030 {}
N -40 2860 -40 3030 {}
C {lab_pin.sym} -40 3030 0 0 {name=l36 sig_type=std_logic lab=VDD}
N 395 2975 395 3055 {}
N 355 2945 355 3055 {}
N 645 2915 645 2835 {}
N -60 3055 395 3055 {}
N -60 2835 645 2835 {}
N -60 2835 -60 3055 {}
C {lab_pin.sym} -60 3055 0 0 {name=l37 sig_type=std_logic lab=VCP_IN}
N 605 2945 605 3080 {}
N 1355 2945 1355 3080 {}
N 605 3080 1355 3080 {}
C {lab_pin.sym} 605 3080 0 0 {name=l38 sig_type=std_logic lab=nbg}
N 645 2975 645 3105 {}
N 645 2945 651 2945 {}
N 651 2945 651 3105 {}
N 1395 2975 1395 3105 {}
N 1395 2945 1401 2945 {}
N 1401 2945 1401 3105 {}
N 645 3105 1401 3105 {}
C {lab_pin.sym} 645 3105 0 0 {name=l39 sig_type=std_logic lab=VSS}
N 895 2975 895 3130 {}
N 855 2945 855 3130 {}
N 1145 2915 1145 2810 {}
N -80 3130 895 3130 {}
N -80 2810 1145 2810 {}
N -80 2810 -80 3130 {}
C {lab_pin.sym} -80 3130 0 0 {name=l40 sig_type=std_logic lab=vcp_out_mid hide_texts=true}
N 1145 2975 1145 3155 {}
N 1105 2945 1105 3155 {}
N 1395 2915 1395 2785 {}
N 1645 2975 1645 3155 {}
N 1855 2945 1855 3155 {}
N -100 3155 1855 3155 {}
N -100 2785 1395 2785 {}
N -100 2785 -100 3155 {}
C {lab_pin.sym} -100 3155 0 0 {name=l41 sig_type=std_logic lab=VCP_OUT}
N 1605 2945 1605 3180 {}
C {lab_pin.sym} 1605 3180 0 0 {name=l42 sig_type=std_logic lab=READY}
T {scaler cascode bias: VCP_IN always, VCP_OUT held at VDD until ready} -120 2725 0 0 0.4 0.4 {}
N 145 3600 145 3570 {}
N 105 3630 105 3690 {}
N 605 3630 605 3690 {}
N -20 3570 145 3570 {}
N -20 3690 605 3690 {}
N -20 3570 -20 3690 {}
C {lab_pin.sym} -20 3690 0 0 {name=l43 sig_type=std_logic lab=ready_p}
N 145 3660 145 3715 {}
N 395 3600 395 3545 {}
N 355 3630 355 3715 {}
N -40 3715 355 3715 {}
N -40 3545 395 3545 {}
N -40 3545 -40 3715 {}
C {lab_pin.sym} -40 3715 0 0 {name=l44 sig_type=std_logic lab=ready_q hide_texts=true}
N 145 3630 151 3630 {}
N 151 3630 151 3740 {}
N 395 3660 395 3740 {}
N 395 3630 401 3630 {}
N 401 3630 401 3740 {}
N 895 3660 895 3740 {}
N 895 3630 901 3630 {}
N 901 3630 901 3740 {}
N 1395 3660 1395 3740 {}
N 1395 3630 1401 3630 {}
N 1401 3630 1401 3740 {}
N 1895 3660 1895 3740 {}
N 1895 3630 1901 3630 {}
N 1901 3630 1901 3740 {}
N 151 3740 1901 3740 {}
C {lab_pin.sym} 151 3740 0 0 {name=l45 sig_type=std_logic lab=VSS}
N 645 3660 645 3765 {}
N 895 3600 895 3520 {}
N 1105 3630 1105 3765 {}
N 1355 3630 1355 3765 {}
N -60 3765 1355 3765 {}
N -60 3520 895 3520 {}
N -60 3520 -60 3765 {}
C {lab_pin.sym} -60 3765 0 0 {name=l46 sig_type=std_logic lab=ready_d}
N 645 3600 645 3495 {}
C {lab_pin.sym} 645 3495 0 0 {name=l47 sig_type=std_logic lab=ready_s}
N 645 3630 651 3630 {}
N 651 3630 651 3790 {}
N 1145 3600 1145 3470 {}
N 1145 3630 1151 3630 {}
N 1151 3630 1151 3790 {}
N 1645 3600 1645 3470 {}
N 1645 3630 1651 3630 {}
N 1651 3630 1651 3790 {}
N -80 3790 1651 3790 {}
N -80 3470 1645 3470 {}
N -80 3470 -80 3790 {}
C {lab_pin.sym} -80 3790 0 0 {name=l48 sig_type=std_logic lab=VDD}
N 855 3630 855 3815 {}
C {lab_pin.sym} 855 3815 0 0 {name=l49 sig_type=std_logic lab=nbg}
N 1145 3660 1145 3840 {}
N 1395 3600 1395 3445 {}
N 1605 3630 1605 3840 {}
N 1855 3630 1855 3840 {}
N -100 3840 1855 3840 {}
N -100 3445 1395 3445 {}
N -100 3445 -100 3840 {}
C {lab_pin.sym} -100 3840 0 0 {name=l50 sig_type=std_logic lab=ready_n}
N 1645 3660 1645 3865 {}
N 1895 3600 1895 3420 {}
N -120 3865 1645 3865 {}
N -120 3420 1895 3420 {}
N -120 3420 -120 3865 {}
C {lab_pin.sym} -120 3865 0 0 {name=l51 sig_type=std_logic lab=READY}
T {bias ready: VDD above the driver stack and the core running} -140 3360 0 0 0.4 0.4 {}
N 145 4295 145 4325 {}
N 105 4265 105 4325 {}
N 395 4235 395 4205 {}
N -20 4325 145 4325 {}
N -20 4205 395 4205 {}
N -20 4205 -20 4325 {}
C {lab_pin.sym} -20 4325 0 0 {name=l52 sig_type=std_logic lab=run_s hide_texts=true}
N 145 4235 145 4180 {}
N 145 4265 151 4265 {}
N 151 4265 151 4350 {}
N 395 4265 401 4265 {}
N 401 4265 401 4350 {}
N 855 4265 855 4350 {}
N 1145 4235 1145 4180 {}
N 1145 4265 1151 4265 {}
N 1151 4265 1151 4350 {}
N 1645 4235 1645 4180 {}
N 1645 4265 1651 4265 {}
N 1651 4265 1651 4350 {}
N -40 4180 1645 4180 {}
N -40 4350 1651 4350 {}
N -40 4180 -40 4350 {}
C {lab_pin.sym} -40 4350 0 0 {name=l53 sig_type=std_logic lab=VDD}
N 395 4295 395 4375 {}
N 645 4235 645 4155 {}
N 895 4235 895 4155 {}
N 1105 4265 1105 4375 {}
N 1355 4265 1355 4375 {}
N -60 4375 1355 4375 {}
N -60 4155 895 4155 {}
N -60 4155 -60 4375 {}
C {lab_pin.sym} -60 4375 0 0 {name=l54 sig_type=std_logic lab=run_d hide_texts=true}
N 355 4265 355 4400 {}
C {lab_pin.sym} 355 4400 0 0 {name=l55 sig_type=std_logic lab=VCP_OUT}
N 605 4265 605 4425 {}
C {lab_pin.sym} 605 4425 0 0 {name=l56 sig_type=std_logic lab=nbg}
N 645 4295 645 4450 {}
N 645 4265 651 4265 {}
N 651 4265 651 4450 {}
N 895 4295 895 4450 {}
N 895 4265 901 4265 {}
N 901 4265 901 4450 {}
N 1395 4295 1395 4450 {}
N 1395 4265 1401 4265 {}
N 1401 4265 1401 4450 {}
N 1895 4295 1895 4450 {}
N 1895 4265 1901 4265 {}
N 1901 4265 1901 4450 {}
N 645 4450 1901 4450 {}
C {lab_pin.sym} 645 4450 0 0 {name=l57 sig_type=std_logic lab=VSS}
N 1145 4295 1145 4475 {}
N 1395 4235 1395 4130 {}
N 1605 4265 1605 4475 {}
N 1855 4265 1855 4475 {}
N -80 4475 1855 4475 {}
N -80 4130 1395 4130 {}
N -80 4130 -80 4475 {}
C {lab_pin.sym} -80 4475 0 0 {name=l58 sig_type=std_logic lab=run_b hide_texts=true}
N 1645 4295 1645 4500 {}
N 1895 4235 1895 4105 {}
N -100 4500 1645 4500 {}
N -100 4105 1895 4105 {}
N -100 4105 -100 4500 {}
C {lab_pin.sym} -100 4500 0 0 {name=l59 sig_type=std_logic lab=RUN}
T {outputs running: VCP_OUT released far enough for NUM and DEN to carry current} -120 4045 0 0 0.4 0.4 {}
T {core mirror PM and its copies: branches A and B, amplifier tail, bias lines, cascode and clamp bias,} 2260 0 0 0 0.4 0.4 {}
N 2380 120 2380 100 {}
N 2380 180 2380 220 {}
C {lab_pin.sym} 2380 180 0 0 {name=l60 sig_type=std_logic lab=PM_1_1 hide_texts=true}
N 2380 150 2386 150 {}
N 2380 250 2386 250 {}
N 2386 100 2386 250 {}
N 2620 120 2620 100 {}
N 2620 180 2620 220 {}
C {lab_pin.sym} 2620 180 0 0 {name=l61 sig_type=std_logic lab=PA_1_1 hide_texts=true}
N 2620 150 2626 150 {}
N 2620 250 2626 250 {}
N 2626 100 2626 250 {}
N 2860 120 2860 100 {}
N 2860 180 2860 220 {}
C {lab_pin.sym} 2860 180 0 0 {name=l62 sig_type=std_logic lab=PB_1_1 hide_texts=true}
N 2860 150 2866 150 {}
N 2860 250 2866 250 {}
N 2866 100 2866 250 {}
N 3100 120 3100 100 {}
N 3100 180 3100 220 {}
C {lab_pin.sym} 3100 180 0 0 {name=l63 sig_type=std_logic lab=PT_1_1 hide_texts=true}
N 3100 150 3106 150 {}
N 3100 250 3106 250 {}
N 3106 100 3106 250 {}
N 3340 120 3340 100 {}
N 3340 180 3340 220 {}
C {lab_pin.sym} 3340 180 0 0 {name=l64 sig_type=std_logic lab=PN_1_1 hide_texts=true}
N 3340 150 3346 150 {}
N 3340 250 3346 250 {}
N 3346 100 3346 250 {}
N 3580 120 3580 100 {}
N 3580 180 3580 220 {}
C {lab_pin.sym} 3580 180 0 0 {name=l65 sig_type=std_logic lab=PV_1_1 hide_texts=true}
N 3580 150 3586 150 {}
N 3580 250 3586 250 {}
N 3586 100 3586 250 {}
N 2300 100 3586 100 {}
C {lab_pin.sym} 2300 100 0 0 {name=l66 sig_type=std_logic lab=VDD}
N 2340 150 2340 195 {}
N 2580 150 2580 195 {}
N 2820 150 2820 195 {}
N 3060 150 3060 195 {}
N 3300 150 3300 195 {}
N 3540 150 3540 195 {}
N 2300 195 3540 195 {}
C {lab_pin.sym} 2300 195 0 0 {name=l67 sig_type=std_logic lab=pg}
N 2340 250 2340 295 {}
N 2580 250 2580 295 {}
N 2820 250 2820 295 {}
N 3060 250 3060 295 {}
N 3300 250 3300 295 {}
N 3540 250 3540 295 {}
N 2300 295 3540 295 {}
C {lab_pin.sym} 2300 295 0 0 {name=l68 sig_type=std_logic lab=VCP_IN}
N 2380 280 2380 325 {}
C {lab_pin.sym} 2380 325 0 1 {name=l69 sig_type=std_logic lab=pg}
N 2620 280 2620 325 {}
C {lab_pin.sym} 2620 325 0 1 {name=l70 sig_type=std_logic lab=a}
N 2860 280 2860 325 {}
C {lab_pin.sym} 2860 325 0 1 {name=l71 sig_type=std_logic lab=b}
N 3100 280 3100 325 {}
C {lab_pin.sym} 3100 325 0 1 {name=l72 sig_type=std_logic lab=tail}
N 3340 280 3340 325 {}
C {lab_pin.sym} 3340 325 0 1 {name=l73 sig_type=std_logic lab=nbg}
N 3580 280 3580 325 {}
C {lab_pin.sym} 3580 325 0 1 {name=l74 sig_type=std_logic lab=vbcn}
T {follower currents, bias ready and the trim reference} 2260 495 0 0 0.4 0.4 {}
N 2380 615 2380 595 {}
N 2380 675 2380 715 {}
C {lab_pin.sym} 2380 675 0 0 {name=l75 sig_type=std_logic lab=PC_1_1 hide_texts=true}
N 2380 645 2386 645 {}
N 2380 745 2386 745 {}
N 2386 595 2386 745 {}
N 2620 615 2620 595 {}
N 2620 675 2620 715 {}
C {lab_pin.sym} 2620 675 0 0 {name=l76 sig_type=std_logic lab=PDX_1_1 hide_texts=true}
N 2620 645 2626 645 {}
N 2620 745 2626 745 {}
N 2626 595 2626 745 {}
N 2860 615 2860 595 {}
N 2860 675 2860 715 {}
C {lab_pin.sym} 2860 675 0 0 {name=l77 sig_type=std_logic lab=PDY_1_1 hide_texts=true}
N 2860 645 2866 645 {}
N 2860 745 2866 745 {}
N 2866 595 2866 745 {}
N 3100 615 3100 595 {}
N 3100 675 3100 715 {}
C {lab_pin.sym} 3100 675 0 0 {name=l78 sig_type=std_logic lab=PDW_1_1 hide_texts=true}
N 3100 645 3106 645 {}
N 3100 745 3106 745 {}
N 3106 595 3106 745 {}
N 3340 615 3340 595 {}
N 3340 675 3340 715 {}
C {lab_pin.sym} 3340 675 0 0 {name=l79 sig_type=std_logic lab=PRP_1_1 hide_texts=true}
N 3340 645 3346 645 {}
N 3340 745 3346 745 {}
N 3346 595 3346 745 {}
N 3580 615 3580 595 {}
N 3580 675 3580 715 {}
C {lab_pin.sym} 3580 675 0 0 {name=l80 sig_type=std_logic lab=PRS_1_1 hide_texts=true}
N 3580 645 3586 645 {}
N 3580 745 3586 745 {}
N 3586 595 3586 745 {}
N 3820 615 3820 595 {}
N 3820 675 3820 715 {}
C {lab_pin.sym} 3820 675 0 0 {name=l81 sig_type=std_logic lab=PR_1_1 hide_texts=true}
N 3820 645 3826 645 {}
N 3820 745 3826 745 {}
N 3826 595 3826 745 {}
N 2300 595 3826 595 {}
C {lab_pin.sym} 2300 595 0 0 {name=l82 sig_type=std_logic lab=VDD}
N 2340 645 2340 690 {}
N 2580 645 2580 690 {}
N 2820 645 2820 690 {}
N 3060 645 3060 690 {}
N 3300 645 3300 690 {}
N 3540 645 3540 690 {}
N 3780 645 3780 690 {}
N 2300 690 3780 690 {}
C {lab_pin.sym} 2300 690 0 0 {name=l83 sig_type=std_logic lab=pg}
N 2340 745 2340 790 {}
N 2580 745 2580 790 {}
N 2820 745 2820 790 {}
N 3060 745 3060 790 {}
N 3300 745 3300 790 {}
N 3540 745 3540 790 {}
N 3780 745 3780 790 {}
N 2300 790 3780 790 {}
C {lab_pin.sym} 2300 790 0 0 {name=l84 sig_type=std_logic lab=VCP_IN}
N 2380 775 2380 820 {}
C {lab_pin.sym} 2380 820 0 1 {name=l85 sig_type=std_logic lab=VCN}
N 2620 775 2620 820 {}
C {lab_pin.sym} 2620 820 0 1 {name=l86 sig_type=std_logic lab=IDXP}
N 2860 775 2860 820 {}
C {lab_pin.sym} 2860 820 0 1 {name=l87 sig_type=std_logic lab=IDYP}
N 3100 775 3100 820 {}
C {lab_pin.sym} 3100 820 0 1 {name=l88 sig_type=std_logic lab=IDWP}
N 3340 775 3340 820 {}
C {lab_pin.sym} 3340 820 0 1 {name=l89 sig_type=std_logic lab=ready_p}
N 3580 775 3580 820 {}
C {lab_pin.sym} 3580 820 0 1 {name=l90 sig_type=std_logic lab=ready_s}
N 3820 775 3820 820 {}
C {lab_pin.sym} 3820 820 0 1 {name=l91 sig_type=std_logic lab=ndac}
N 2445 1130 2445 1100 {}
N 2695 1190 2695 1220 {}
N 2280 1100 2445 1100 {}
N 2280 1220 2695 1220 {}
N 2280 1100 2280 1220 {}
C {lab_pin.sym} 2280 1220 0 0 {name=l92 sig_type=std_logic lab=DR_x hide_texts=true}
N 2405 1160 2405 1245 {}
N 2695 1130 2695 1075 {}
N 2905 1160 2905 1245 {}
N 3195 1130 3195 1075 {}
N 2260 1245 2905 1245 {}
N 2260 1075 3195 1075 {}
N 2260 1075 2260 1245 {}
C {lab_pin.sym} 2260 1245 0 0 {name=l93 sig_type=std_logic lab=ndac}
N 2445 1190 2445 1270 {}
N 2445 1160 2451 1160 {}
N 2451 1160 2451 1270 {}
N 2695 1160 2701 1160 {}
N 2701 1160 2701 1270 {}
N 2945 1190 2945 1270 {}
N 2945 1160 2951 1160 {}
N 2951 1160 2951 1270 {}
N 3195 1160 3201 1160 {}
N 3201 1160 3201 1270 {}
N 2445 1270 3201 1270 {}
C {lab_pin.sym} 2445 1270 0 0 {name=l94 sig_type=std_logic lab=VSS}
N 2655 1160 2655 1295 {}
N 3155 1160 3155 1295 {}
N 2655 1295 3155 1295 {}
C {lab_pin.sym} 2655 1295 0 0 {name=l95 sig_type=std_logic lab=vbcn}
N 2945 1130 2945 1050 {}
N 3195 1190 3195 1320 {}
N 2240 1050 2945 1050 {}
N 2240 1320 3195 1320 {}
N 2240 1050 2240 1320 {}
C {lab_pin.sym} 2240 1320 0 0 {name=l96 sig_type=std_logic lab=DH_x hide_texts=true}
T {trim reference: PR into base + 7.5 cells} 2220 990 0 0 0.4 0.4 {}
N 2445 1665 2445 1635 {}
N 2695 1725 2695 1755 {}
N 2280 1635 2445 1635 {}
N 2280 1755 2695 1755 {}
N 2280 1635 2280 1755 {}
C {lab_pin.sym} 2280 1755 0 0 {name=l97 sig_type=std_logic lab=DB_x hide_texts=true}
N 2405 1695 2405 1780 {}
C {lab_pin.sym} 2405 1780 0 0 {name=l98 sig_type=std_logic lab=ndac}
N 2445 1725 2445 1805 {}
N 2445 1695 2451 1695 {}
N 2451 1695 2451 1805 {}
N 2695 1695 2701 1695 {}
N 2701 1695 2701 1805 {}
N 2945 1695 2951 1695 {}
N 2951 1695 2951 1805 {}
N 3195 1695 3201 1695 {}
N 3201 1695 3201 1805 {}
N 2445 1805 3201 1805 {}
C {lab_pin.sym} 2445 1805 0 0 {name=l99 sig_type=std_logic lab=VSS}
N 2695 1665 2695 1610 {}
N 2945 1725 2945 1830 {}
N 3195 1725 3195 1830 {}
N 2260 1610 2695 1610 {}
N 2260 1830 3195 1830 {}
N 2260 1610 2260 1830 {}
C {lab_pin.sym} 2260 1830 0 0 {name=l100 sig_type=std_logic lab=sdac}
N 2655 1695 2655 1855 {}
C {lab_pin.sym} 2655 1855 0 0 {name=l101 sig_type=std_logic lab=vbcn}
N 2945 1665 2945 1585 {}
C {lab_pin.sym} 2945 1585 0 0 {name=l102 sig_type=std_logic lab=psum}
N 2905 1695 2905 1880 {}
C {lab_pin.sym} 2905 1880 0 0 {name=l103 sig_type=std_logic lab=READY}
N 3195 1665 3195 1560 {}
C {lab_pin.sym} 3195 1560 0 0 {name=l104 sig_type=std_logic lab=VDD}
N 3155 1695 3155 1905 {}
C {lab_pin.sym} 3155 1905 0 0 {name=l105 sig_type=std_logic lab=ready_n}
T {trim cells: base, enabled by READY} 2240 1500 0 0 0.4 0.4 {}
N 2445 2275 2445 2245 {}
N 2695 2335 2695 2365 {}
N 2280 2245 2445 2245 {}
N 2280 2365 2695 2365 {}
N 2280 2245 2280 2365 {}
C {lab_pin.sym} 2280 2365 0 0 {name=l106 sig_type=std_logic lab=DT0_x hide_texts=true}
N 2405 2305 2405 2390 {}
C {lab_pin.sym} 2405 2390 0 0 {name=l107 sig_type=std_logic lab=ndac}
N 2445 2335 2445 2415 {}
N 2445 2305 2451 2305 {}
N 2451 2305 2451 2415 {}
N 2695 2305 2701 2305 {}
N 2701 2305 2701 2415 {}
N 2945 2305 2951 2305 {}
N 2951 2305 2951 2415 {}
N 3195 2305 3201 2305 {}
N 3201 2305 3201 2415 {}
N 3695 2335 3695 2415 {}
N 3695 2305 3701 2305 {}
N 3701 2305 3701 2415 {}
N 2445 2415 3701 2415 {}
C {lab_pin.sym} 2445 2415 0 0 {name=l108 sig_type=std_logic lab=VSS}
N 2695 2275 2695 2220 {}
N 2945 2335 2945 2440 {}
N 3195 2335 3195 2440 {}
N 2260 2220 2695 2220 {}
N 2260 2440 3195 2440 {}
N 2260 2220 2260 2440 {}
C {lab_pin.sym} 2260 2440 0 0 {name=l109 sig_type=std_logic lab=bit0 hide_texts=true}
N 2655 2305 2655 2465 {}
C {lab_pin.sym} 2655 2465 0 0 {name=l110 sig_type=std_logic lab=vbcn}
N 2945 2275 2945 2195 {}
C {lab_pin.sym} 2945 2195 0 0 {name=l111 sig_type=std_logic lab=sdac}
N 2905 2305 2905 2490 {}
N 3405 2305 3405 2490 {}
N 3655 2305 3655 2490 {}
N 2905 2490 3655 2490 {}
C {lab_pin.sym} 2905 2490 0 0 {name=l112 sig_type=std_logic lab=T0}
N 3195 2275 3195 2170 {}
N 3445 2275 3445 2170 {}
N 3445 2305 3451 2305 {}
N 3451 2305 3451 2515 {}
N 2240 2170 3445 2170 {}
N 2240 2515 3451 2515 {}
N 2240 2170 2240 2515 {}
C {lab_pin.sym} 2240 2515 0 0 {name=l113 sig_type=std_logic lab=VDD}
N 3155 2305 3155 2540 {}
N 3445 2335 3445 2540 {}
N 3695 2275 3695 2145 {}
N 2220 2540 3445 2540 {}
N 2220 2145 3695 2145 {}
N 2220 2145 2220 2540 {}
C {lab_pin.sym} 2220 2540 0 0 {name=l114 sig_type=std_logic lab=tn0 hide_texts=true}
T {trim bit T0: 1 cells, steered to sdac or to VDD} 2200 2085 0 0 0.4 0.4 {}
N 2445 2910 2445 2880 {}
N 2695 2970 2695 3000 {}
N 2280 2880 2445 2880 {}
N 2280 3000 2695 3000 {}
N 2280 2880 2280 3000 {}
C {lab_pin.sym} 2280 3000 0 0 {name=l115 sig_type=std_logic lab=DT1_x hide_texts=true}
N 2405 2940 2405 3025 {}
C {lab_pin.sym} 2405 3025 0 0 {name=l116 sig_type=std_logic lab=ndac}
N 2445 2970 2445 3050 {}
N 2445 2940 2451 2940 {}
N 2451 2940 2451 3050 {}
N 2695 2940 2701 2940 {}
N 2701 2940 2701 3050 {}
N 2945 2940 2951 2940 {}
N 2951 2940 2951 3050 {}
N 3195 2940 3201 2940 {}
N 3201 2940 3201 3050 {}
N 3695 2970 3695 3050 {}
N 3695 2940 3701 2940 {}
N 3701 2940 3701 3050 {}
N 2445 3050 3701 3050 {}
C {lab_pin.sym} 2445 3050 0 0 {name=l117 sig_type=std_logic lab=VSS}
N 2695 2910 2695 2855 {}
N 2945 2970 2945 3075 {}
N 3195 2970 3195 3075 {}
N 2260 2855 2695 2855 {}
N 2260 3075 3195 3075 {}
N 2260 2855 2260 3075 {}
C {lab_pin.sym} 2260 3075 0 0 {name=l118 sig_type=std_logic lab=bit1 hide_texts=true}
N 2655 2940 2655 3100 {}
C {lab_pin.sym} 2655 3100 0 0 {name=l119 sig_type=std_logic lab=vbcn}
N 2945 2910 2945 2830 {}
C {lab_pin.sym} 2945 2830 0 0 {name=l120 sig_type=std_logic lab=sdac}
N 2905 2940 2905 3125 {}
N 3405 2940 3405 3125 {}
N 3655 2940 3655 3125 {}
N 2905 3125 3655 3125 {}
C {lab_pin.sym} 2905 3125 0 0 {name=l121 sig_type=std_logic lab=T1}
N 3195 2910 3195 2805 {}
N 3445 2910 3445 2805 {}
N 3445 2940 3451 2940 {}
N 3451 2940 3451 3150 {}
N 2240 2805 3445 2805 {}
N 2240 3150 3451 3150 {}
N 2240 2805 2240 3150 {}
C {lab_pin.sym} 2240 3150 0 0 {name=l122 sig_type=std_logic lab=VDD}
N 3155 2940 3155 3175 {}
N 3445 2970 3445 3175 {}
N 3695 2910 3695 2780 {}
N 2220 3175 3445 3175 {}
N 2220 2780 3695 2780 {}
N 2220 2780 2220 3175 {}
C {lab_pin.sym} 2220 3175 0 0 {name=l123 sig_type=std_logic lab=tn1 hide_texts=true}
T {trim bit T1: 2 cells, steered to sdac or to VDD} 2200 2720 0 0 0.4 0.4 {}
T {trimmed Iy: the sum PS and the source PY into Y} 4160 0 0 0 0.4 0.4 {}
N 4280 120 4280 100 {}
N 4280 180 4280 220 {}
C {lab_pin.sym} 4280 180 0 0 {name=l124 sig_type=std_logic lab=PS_1_1 hide_texts=true}
N 4280 280 4280 320 {}
C {lab_pin.sym} 4280 280 0 0 {name=l125 sig_type=std_logic lab=PS_1_2 hide_texts=true}
N 4280 150 4286 150 {}
N 4280 250 4286 250 {}
N 4280 350 4286 350 {}
N 4286 100 4286 350 {}
N 4520 120 4520 100 {}
N 4520 180 4520 220 {}
C {lab_pin.sym} 4520 180 0 0 {name=l126 sig_type=std_logic lab=PS_2_1 hide_texts=true}
N 4520 280 4520 320 {}
C {lab_pin.sym} 4520 280 0 0 {name=l127 sig_type=std_logic lab=PS_2_2 hide_texts=true}
N 4520 150 4526 150 {}
N 4520 250 4526 250 {}
N 4520 350 4526 350 {}
N 4526 100 4526 350 {}
N 4200 100 4526 100 {}
C {lab_pin.sym} 4200 100 0 0 {name=l128 sig_type=std_logic lab=VDD}
N 4240 150 4240 195 {}
N 4480 150 4480 195 {}
N 4200 195 4480 195 {}
C {lab_pin.sym} 4200 195 0 0 {name=l129 sig_type=std_logic lab=psum}
N 4240 250 4240 295 {}
N 4480 250 4480 295 {}
N 4200 295 4480 295 {}
C {lab_pin.sym} 4200 295 0 0 {name=l130 sig_type=std_logic lab=psum}
N 4240 350 4240 395 {}
N 4480 350 4480 395 {}
N 4200 395 4480 395 {}
C {lab_pin.sym} 4200 395 0 0 {name=l131 sig_type=std_logic lab=VCP_IN}
N 4280 380 4280 425 {}
N 4520 380 4520 425 {}
N 4200 425 4520 425 {}
C {lab_pin.sym} 4200 425 0 0 {name=l132 sig_type=std_logic lab=psum}
T {2 chains, each drawn as the first} 4220 60 0 0 0.3 0.3 {}
N 4690 120 4690 100 {}
N 4690 180 4690 220 {}
C {lab_pin.sym} 4690 180 0 0 {name=l133 sig_type=std_logic lab=PY_1_1 hide_texts=true}
N 4690 280 4690 320 {}
C {lab_pin.sym} 4690 280 0 0 {name=l134 sig_type=std_logic lab=PY_1_2 hide_texts=true}
N 4690 150 4696 150 {}
N 4690 250 4696 250 {}
N 4690 350 4696 350 {}
N 4696 100 4696 350 {}
N 4930 120 4930 100 {}
N 4930 180 4930 220 {}
C {lab_pin.sym} 4930 180 0 0 {name=l135 sig_type=std_logic lab=PY_2_1 hide_texts=true}
N 4930 280 4930 320 {}
C {lab_pin.sym} 4930 280 0 0 {name=l136 sig_type=std_logic lab=PY_2_2 hide_texts=true}
N 4930 150 4936 150 {}
N 4930 250 4936 250 {}
N 4930 350 4936 350 {}
N 4936 100 4936 350 {}
N 4610 100 4936 100 {}
C {lab_pin.sym} 4610 100 0 0 {name=l137 sig_type=std_logic lab=VDD}
N 4650 150 4650 195 {}
N 4890 150 4890 195 {}
N 4610 195 4890 195 {}
C {lab_pin.sym} 4610 195 0 0 {name=l138 sig_type=std_logic lab=psum}
N 4650 250 4650 295 {}
N 4890 250 4890 295 {}
N 4610 295 4890 295 {}
C {lab_pin.sym} 4610 295 0 0 {name=l139 sig_type=std_logic lab=psum}
N 4650 350 4650 395 {}
N 4890 350 4890 395 {}
N 4610 395 4890 395 {}
C {lab_pin.sym} 4610 395 0 0 {name=l140 sig_type=std_logic lab=VCP_IN}
N 4690 380 4690 425 {}
N 4930 380 4930 425 {}
N 4610 425 4930 425 {}
C {lab_pin.sym} 4610 425 0 0 {name=l141 sig_type=std_logic lab=IY}
T {2 chains, each drawn as the first} 4630 60 0 0 0.3 0.3 {}
N 4345 755 4345 725 {}
N 4595 815 4595 845 {}
N 4180 725 4345 725 {}
N 4180 845 4595 845 {}
N 4180 725 4180 845 {}
C {lab_pin.sym} 4180 845 0 0 {name=l142 sig_type=std_logic lab=DT2_x hide_texts=true}
N 4305 785 4305 870 {}
C {lab_pin.sym} 4305 870 0 0 {name=l143 sig_type=std_logic lab=ndac}
N 4345 815 4345 895 {}
N 4345 785 4351 785 {}
N 4351 785 4351 895 {}
N 4595 785 4601 785 {}
N 4601 785 4601 895 {}
N 4845 785 4851 785 {}
N 4851 785 4851 895 {}
N 5095 785 5101 785 {}
N 5101 785 5101 895 {}
N 5595 815 5595 895 {}
N 5595 785 5601 785 {}
N 5601 785 5601 895 {}
N 4345 895 5601 895 {}
C {lab_pin.sym} 4345 895 0 0 {name=l144 sig_type=std_logic lab=VSS}
N 4595 755 4595 700 {}
N 4845 815 4845 920 {}
N 5095 815 5095 920 {}
N 4160 700 4595 700 {}
N 4160 920 5095 920 {}
N 4160 700 4160 920 {}
C {lab_pin.sym} 4160 920 0 0 {name=l145 sig_type=std_logic lab=bit2 hide_texts=true}
N 4555 785 4555 945 {}
C {lab_pin.sym} 4555 945 0 0 {name=l146 sig_type=std_logic lab=vbcn}
N 4845 755 4845 675 {}
C {lab_pin.sym} 4845 675 0 0 {name=l147 sig_type=std_logic lab=sdac}
N 4805 785 4805 970 {}
N 5305 785 5305 970 {}
N 5555 785 5555 970 {}
N 4805 970 5555 970 {}
C {lab_pin.sym} 4805 970 0 0 {name=l148 sig_type=std_logic lab=T2}
N 5095 755 5095 650 {}
N 5345 755 5345 650 {}
N 5345 785 5351 785 {}
N 5351 785 5351 995 {}
N 4140 650 5345 650 {}
N 4140 995 5351 995 {}
N 4140 650 4140 995 {}
C {lab_pin.sym} 4140 995 0 0 {name=l149 sig_type=std_logic lab=VDD}
N 5055 785 5055 1020 {}
N 5345 815 5345 1020 {}
N 5595 755 5595 625 {}
N 4120 1020 5345 1020 {}
N 4120 625 5595 625 {}
N 4120 625 4120 1020 {}
C {lab_pin.sym} 4120 1020 0 0 {name=l150 sig_type=std_logic lab=tn2 hide_texts=true}
T {trim bit T2: 4 cells, steered to sdac or to VDD} 4100 565 0 0 0.4 0.4 {}
N 4345 1390 4345 1360 {}
N 4595 1450 4595 1480 {}
N 4180 1360 4345 1360 {}
N 4180 1480 4595 1480 {}
N 4180 1360 4180 1480 {}
C {lab_pin.sym} 4180 1480 0 0 {name=l151 sig_type=std_logic lab=DT3_x hide_texts=true}
N 4305 1420 4305 1505 {}
C {lab_pin.sym} 4305 1505 0 0 {name=l152 sig_type=std_logic lab=ndac}
N 4345 1450 4345 1530 {}
N 4345 1420 4351 1420 {}
N 4351 1420 4351 1530 {}
N 4595 1420 4601 1420 {}
N 4601 1420 4601 1530 {}
N 4845 1420 4851 1420 {}
N 4851 1420 4851 1530 {}
N 5095 1420 5101 1420 {}
N 5101 1420 5101 1530 {}
N 5595 1450 5595 1530 {}
N 5595 1420 5601 1420 {}
N 5601 1420 5601 1530 {}
N 4345 1530 5601 1530 {}
C {lab_pin.sym} 4345 1530 0 0 {name=l153 sig_type=std_logic lab=VSS}
N 4595 1390 4595 1335 {}
N 4845 1450 4845 1555 {}
N 5095 1450 5095 1555 {}
N 4160 1335 4595 1335 {}
N 4160 1555 5095 1555 {}
N 4160 1335 4160 1555 {}
C {lab_pin.sym} 4160 1555 0 0 {name=l154 sig_type=std_logic lab=bit3 hide_texts=true}
N 4555 1420 4555 1580 {}
C {lab_pin.sym} 4555 1580 0 0 {name=l155 sig_type=std_logic lab=vbcn}
N 4845 1390 4845 1310 {}
C {lab_pin.sym} 4845 1310 0 0 {name=l156 sig_type=std_logic lab=sdac}
N 4805 1420 4805 1605 {}
N 5305 1420 5305 1605 {}
N 5555 1420 5555 1605 {}
N 4805 1605 5555 1605 {}
C {lab_pin.sym} 4805 1605 0 0 {name=l157 sig_type=std_logic lab=T3}
N 5095 1390 5095 1285 {}
N 5345 1390 5345 1285 {}
N 5345 1420 5351 1420 {}
N 5351 1420 5351 1630 {}
N 4140 1285 5345 1285 {}
N 4140 1630 5351 1630 {}
N 4140 1285 4140 1630 {}
C {lab_pin.sym} 4140 1630 0 0 {name=l158 sig_type=std_logic lab=VDD}
N 5055 1420 5055 1655 {}
N 5345 1450 5345 1655 {}
N 5595 1390 5595 1260 {}
N 4120 1655 5345 1655 {}
N 4120 1260 5595 1260 {}
N 4120 1260 4120 1655 {}
C {lab_pin.sym} 4120 1655 0 0 {name=l159 sig_type=std_logic lab=tn3 hide_texts=true}
T {trim bit T3: 8 cells, steered to sdac or to VDD} 4100 1200 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 80 170 0 0 {name=QA[1:4] Nx=1 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 240 170 0 0 {name=QB[1:14] Nx=10 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 420 170 0 0 {name=R1A w=0.5u l=19.83u b=20 m=1 model=rppd spiceprefix=X body=VSS value=833sq}
C {sg13g2_pr/rppd.sym} 620 170 0 0 {name=R1B w=0.5u l=19.83u b=20 m=1 model=rppd spiceprefix=X body=VSS value=833sq}
C {sg13g2_pr/rppd.sym} 820 170 0 0 {name=R2 w=0.5u l=17.51u b=4 m=1 model=rppd spiceprefix=X body=VSS value=175sq}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 150 0 0 {name=MPM_1_mirror1 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 250 0 0 {name=MPM_1_cascode w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 150 0 0 {name=MPA_1_mirror1 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 250 0 0 {name=MPA_1_cascode w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 150 0 0 {name=MPB_1_mirror1 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 250 0 0 {name=MPB_1_cascode w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 150 0 0 {name=MPT_1_mirror1 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 250 0 0 {name=MPT_1_cascode w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 125 680 0 0 {name=MPA[1:8] w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 375 680 0 0 {name=MPB[1:8] w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 625 680 0 0 {name=MLD1 w=2u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 875 680 0 0 {name=MLO1 w=2u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1125 680 0 0 {name=MCTL[1:2] w=2u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1375 680 0 0 {name=MCA[1:4] w=10u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 125 1265 0 0 {name=MSU_PULL[1:4] w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 375 1265 0 0 {name=MSU_KICK w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 625 1265 0 0 {name=MSU_CASCODE w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 875 1265 0 0 {name=MSU_READY w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1125 1265 0 0 {name=MSU_SENSE[1:2] w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 150 0 0 {name=MPN_1_mirror1 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 250 0 0 {name=MPN_1_cascode w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 125 1825 0 0 {name=MNB w=6u l=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 150 0 0 {name=MPV_1_mirror1 w=0.8u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 250 0 0 {name=MPV_1_cascode w=0.8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 375 1825 0 0 {name=MVB w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 125 2945 0 0 {name=MVI1 w=10u l=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 375 2945 0 0 {name=MVI2 w=10u l=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 625 2945 0 0 {name=MVIS w=6u l=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 875 2945 0 0 {name=MVO1 w=2u l=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1125 2945 0 0 {name=MVO2 w=2u l=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1375 2945 0 0 {name=MVOS w=1.2u l=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1625 2945 0 0 {name=MVOH w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1875 2945 0 0 {name=MVOC[1:3] w=10u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 125 2335 0 0 {name=MCO w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 375 2335 0 0 {name=MCOS w=6u l=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 645 0 0 {name=MPC_1_mirror1 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 745 0 0 {name=MPC_1_cascode w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 625 2335 0 0 {name=MCN w=6u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 830 2335 0 0 {name=QCN1 Nx=1 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 990 2335 0 0 {name=QCN2 Nx=1 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 645 0 0 {name=MPDX_1_mirror1 w=1.6u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 745 0 0 {name=MPDX_1_cascode w=1.6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 645 0 0 {name=MPDY_1_mirror1 w=1.6u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 745 0 0 {name=MPDY_1_cascode w=1.6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 645 0 0 {name=MPDW_1_mirror1 w=1.6u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 745 0 0 {name=MPDW_1_cascode w=1.6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 625 1825 0 0 {name=MDX[1:4] w=6u l=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 875 1825 0 0 {name=MDY[1] w=6u l=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1125 1825 0 0 {name=MDW[1:9] w=6u l=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 645 0 0 {name=MPRP_1_mirror1 w=0.8u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 745 0 0 {name=MPRP_1_cascode w=0.8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 125 3630 0 0 {name=MRP w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 375 3630 0 0 {name=MRQ w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 645 0 0 {name=MPRS_1_mirror1 w=1.6u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 745 0 0 {name=MPRS_1_cascode w=1.6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 625 3630 0 0 {name=MRD w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 875 3630 0 0 {name=MRS w=1.2u l=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1125 3630 0 0 {name=MRI1P w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1375 3630 0 0 {name=MRI1N w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1625 3630 0 0 {name=MRI2P w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1875 3630 0 0 {name=MRI2N w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 125 4265 0 0 {name=MRUA w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 375 4265 0 0 {name=MRUB w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 625 4265 0 0 {name=MRUS w=1.2u l=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 875 4265 0 0 {name=MRUL w=0.3u l=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1125 4265 0 0 {name=MRU1P w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1375 4265 0 0 {name=MRU1N w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1625 4265 0 0 {name=MRU2P w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1875 4265 0 0 {name=MRU2N w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 645 0 0 {name=MPR_1_mirror1 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 745 0 0 {name=MPR_1_cascode w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2425 1160 0 0 {name=MDR_unit[1:67] w=0.3u l=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2675 1160 0 0 {name=MDR_cascode w=67u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2925 1160 0 0 {name=MDH_unit[1] w=0.3u l=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3175 1160 0 0 {name=MDH_cascode w=0.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2425 1695 0 0 {name=MDB_unit[1:60] w=0.3u l=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2675 1695 0 0 {name=MDB_cascode w=60u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2425 2305 0 0 {name=MDT0_unit[1] w=0.3u l=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2675 2305 0 0 {name=MDT0_cascode w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2925 2305 0 0 {name=MTS0 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3175 2305 0 0 {name=MTD0 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3425 2305 0 0 {name=MTI0P w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3675 2305 0 0 {name=MTI0N w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2425 2940 0 0 {name=MDT1_unit[1:2] w=0.3u l=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2675 2940 0 0 {name=MDT1_cascode w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2925 2940 0 0 {name=MTS1 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3175 2940 0 0 {name=MTD1 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3425 2940 0 0 {name=MTI1P w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3675 2940 0 0 {name=MTI1N w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4325 785 0 0 {name=MDT2_unit[1:4] w=0.3u l=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4575 785 0 0 {name=MDT2_cascode w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4825 785 0 0 {name=MTS2 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5075 785 0 0 {name=MTD2 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5325 785 0 0 {name=MTI2P w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5575 785 0 0 {name=MTI2N w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4325 1420 0 0 {name=MDT3_unit[1:8] w=0.3u l=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4575 1420 0 0 {name=MDT3_cascode w=8u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4825 1420 0 0 {name=MTS3 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5075 1420 0 0 {name=MTD3 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5325 1420 0 0 {name=MTI3P w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5575 1420 0 0 {name=MTI3N w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2925 1695 0 0 {name=MEN w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3175 1695 0 0 {name=MED w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4260 150 0 0 {name=MPS_1_mirror1 w=6u l=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4260 250 0 0 {name=MPS_1_mirror2 w=6u l=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4260 350 0 0 {name=MPS_1_cascode w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 150 0 0 {name=MPS_2_mirror1 w=6u l=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 250 0 0 {name=MPS_2_mirror2 w=6u l=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 350 0 0 {name=MPS_2_cascode w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 4670 150 0 0 {name=MPY_1_mirror1 w=6u l=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4670 250 0 0 {name=MPY_1_mirror2 w=6u l=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4670 350 0 0 {name=MPY_1_cascode w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4910 150 0 0 {name=MPY_2_mirror1 w=6u l=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 4910 250 0 0 {name=MPY_2_mirror2 w=6u l=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 4910 350 0 0 {name=MPY_2_cascode w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
