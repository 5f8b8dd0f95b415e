v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {en inverter} 40 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 -160 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -190 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 -160 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=MPEN l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l9 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 180 -160 0 0 {name=l10 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 220 -190 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 -160 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {supply cut, L 0.5u for low leakage hot} 240 -124 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 380 -160 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 -190 0 1 {name=l15 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 420 -160 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {holds mirror off, from vsw so that only MPEN leaks} 440 -124 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MGC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l17 sig_type=std_logic lab=g}
C {lab_pin.sym} 180 0 0 0 {name=l18 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 220 30 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 220 0 0 1 {name=l20 sig_type=std_logic lab=vssa}
T {common gate to vssa} 240 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MSC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l21 sig_type=std_logic lab=sense}
C {lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 420 30 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 420 0 0 1 {name=l24 sig_type=std_logic lab=vssa}
T {sense node to vssa} 440 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 0 0 0 {name=MAC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -30 0 1 {name=l25 sig_type=std_logic lab=a}
C {lab_pin.sym} 530 0 0 0 {name=l26 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 570 30 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 570 0 0 1 {name=l28 sig_type=std_logic lab=vssa}
T {level shift input to vssa} 590 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -160 0 0 {name=MPB l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 680 -160 0 0 {name=l30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 -190 0 1 {name=l31 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 720 -160 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {unit, L 8u for output resistance} 740 -124 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -160 0 0 {name=MPA l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l33 sig_type=std_logic lab=a}
C {lab_pin.sym} 880 -160 0 0 {name=l34 sig_type=std_logic lab=pb}
C {lab_pin.sym} 920 -190 0 1 {name=l35 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 920 -160 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {unit} 940 -124 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -160 0 0 {name=MPR1 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l37 sig_type=std_logic lab=iramp}
C {lab_pin.sym} 1080 -160 0 0 {name=l38 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1120 -190 0 1 {name=l39 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1120 -160 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {iramp, 2 units} 1140 -124 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -160 0 0 {name=MPR2 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l41 sig_type=std_logic lab=iramp}
C {lab_pin.sym} 1280 -160 0 0 {name=l42 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1320 -190 0 1 {name=l43 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1320 -160 0 1 {name=l44 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -160 0 0 {name=MPI l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l45 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1480 -160 0 0 {name=l46 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1520 -190 0 1 {name=l47 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1520 -160 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {ibias, 1 unit} 1540 -124 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -160 0 0 {name=MPS l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l49 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1680 -160 0 0 {name=l50 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1720 -190 0 1 {name=l51 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1720 -160 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {1:4 sense copy} 1740 -124 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 40 0 0 {name=MC2 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 10 0 1 {name=l53 sig_type=std_logic lab=a}
C {lab_pin.sym} 680 40 0 0 {name=l54 sig_type=std_logic lab=a}
C {lab_pin.sym} 720 70 0 1 {name=l55 sig_type=std_logic lab=d2}
C {lab_pin.sym} 720 40 0 1 {name=l56 sig_type=std_logic lab=vssa}
T {V_GS above 4 U_T, so D2 = D3} 740 76 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 40 0 0 {name=MC3 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 10 0 1 {name=l57 sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 40 0 0 {name=l58 sig_type=std_logic lab=a}
C {lab_pin.sym} 920 70 0 1 {name=l59 sig_type=std_logic lab=d3}
C {lab_pin.sym} 920 40 0 1 {name=l60 sig_type=std_logic lab=vssa}
T {matched to MC2} 940 76 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M2 l=2u w=160u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l61 sig_type=std_logic lab=d2}
C {lab_pin.sym} 680 200 0 0 {name=l62 sig_type=std_logic lab=g}
C {lab_pin.sym} 720 230 0 1 {name=l63 sig_type=std_logic lab=x}
C {lab_pin.sym} 720 200 0 1 {name=l64 sig_type=std_logic lab=vssa}
T {20 units of M1} 740 236 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l65 sig_type=std_logic lab=x}
C {lab_pin.sym} 680 360 0 0 {name=l66 sig_type=std_logic lab=g}
C {lab_pin.sym} 720 390 0 1 {name=l67 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 360 0 1 {name=l68 sig_type=std_logic lab=vssa}
T {unit, W/L 4 for weak inversion} 740 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M3 l=2u w=160u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l69 sig_type=std_logic lab=d3}
C {lab_pin.sym} 880 200 0 0 {name=l70 sig_type=std_logic lab=g}
C {lab_pin.sym} 920 230 0 1 {name=l71 sig_type=std_logic lab=vr}
C {lab_pin.sym} 920 200 0 1 {name=l72 sig_type=std_logic lab=vssa}
T {matched to M2} 940 236 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R1 w=1e-6 l=125.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 1200 170 0 0 {name=l73 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1200 230 0 0 {name=l74 sig_type=std_logic lab=r1}
T {rppd segment} 1240 236 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 200 0 0 {name=R2 w=1e-6 l=125.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 1320 170 0 0 {name=l75 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1320 230 0 0 {name=l76 sig_type=std_logic lab=r2}
C {sg13g2_pr/rppd.sym} 1440 200 0 0 {name=R3 w=1e-6 l=125.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 1440 170 0 0 {name=l77 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1440 230 0 0 {name=l78 sig_type=std_logic lab=r3}
C {sg13g2_pr/rppd.sym} 1560 200 0 0 {name=R4 w=1e-6 l=125.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 1560 170 0 0 {name=l79 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1560 230 0 0 {name=l80 sig_type=std_logic lab=r4}
C {sg13g2_pr/rppd.sym} 1680 200 0 0 {name=R5 w=1e-6 l=125.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 1680 170 0 0 {name=l81 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1680 230 0 0 {name=l82 sig_type=std_logic lab=r5}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=R6 w=1e-6 l=125.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 1800 170 0 0 {name=l83 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1800 230 0 0 {name=l84 sig_type=std_logic lab=r6}
C {sg13g2_pr/rppd.sym} 1920 200 0 0 {name=R7 w=1e-6 l=125.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 1920 170 0 0 {name=l85 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1920 230 0 0 {name=l86 sig_type=std_logic lab=r7}
C {sg13g2_pr/rppd.sym} 2040 200 0 0 {name=R8 w=1e-6 l=125.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 2040 170 0 0 {name=l87 sig_type=std_logic lab=r7}
C {lab_pin.sym} 2040 230 0 0 {name=l88 sig_type=std_logic lab=r8}
C {sg13g2_pr/rppd.sym} 2160 200 0 0 {name=R9 w=1e-6 l=125.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 2160 170 0 0 {name=l89 sig_type=std_logic lab=r8}
C {lab_pin.sym} 2160 230 0 0 {name=l90 sig_type=std_logic lab=r9}
C {sg13g2_pr/rppd.sym} 2280 200 0 0 {name=R10 w=1e-6 l=125.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 2280 170 0 0 {name=l91 sig_type=std_logic lab=r9}
C {lab_pin.sym} 2280 230 0 0 {name=l92 sig_type=std_logic lab=r10}
C {sg13g2_pr/rhigh.sym} 2400 200 0 0 {name=RH1 w=0.5e-6 l=8.2e-6 model=rhigh body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 2400 170 0 0 {name=l93 sig_type=std_logic lab=r10}
C {lab_pin.sym} 2400 230 0 0 {name=l94 sig_type=std_logic lab=r11}
T {rhigh 12% of R, least worst-corner bow} 2440 236 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2520 200 0 0 {name=RH2 w=0.5e-6 l=8.2e-6 model=rhigh body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 2520 170 0 0 {name=l95 sig_type=std_logic lab=r11}
C {lab_pin.sym} 2520 230 0 0 {name=l96 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -20 0 0 {name=MSF l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -50 0 1 {name=l97 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1080 -20 0 0 {name=l98 sig_type=std_logic lab=a}
C {lab_pin.sym} 1120 10 0 1 {name=l99 sig_type=std_logic lab=g}
C {lab_pin.sym} 1120 -20 0 1 {name=l100 sig_type=std_logic lab=vssa}
T {level shift, long for V_GS} 1140 16 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 440 0 0 {name=MK1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 410 0 1 {name=l101 sig_type=std_logic lab=g}
C {lab_pin.sym} 1080 440 0 0 {name=l102 sig_type=std_logic lab=g}
C {lab_pin.sym} 1120 470 0 1 {name=l103 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1120 440 0 1 {name=l104 sig_type=std_logic lab=vssa}
T {follower sink, 4 units in series} 1140 476 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=MK2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l105 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1280 440 0 0 {name=l106 sig_type=std_logic lab=g}
C {lab_pin.sym} 1320 470 0 1 {name=l107 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1320 440 0 1 {name=l108 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 440 0 0 {name=MK3 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 410 0 1 {name=l109 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1480 440 0 0 {name=l110 sig_type=std_logic lab=g}
C {lab_pin.sym} 1520 470 0 1 {name=l111 sig_type=std_logic lab=k3}
C {lab_pin.sym} 1520 440 0 1 {name=l112 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 440 0 0 {name=MK4 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 410 0 1 {name=l113 sig_type=std_logic lab=k3}
C {lab_pin.sym} 1680 440 0 0 {name=l114 sig_type=std_logic lab=g}
C {lab_pin.sym} 1720 470 0 1 {name=l115 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1720 440 0 1 {name=l116 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MS1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l117 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1080 600 0 0 {name=l118 sig_type=std_logic lab=g}
C {lab_pin.sym} 1120 630 0 1 {name=l119 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1120 600 0 1 {name=l120 sig_type=std_logic lab=vssa}
T {pull-down, 8 units in series} 1140 636 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MS2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l121 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1280 600 0 0 {name=l122 sig_type=std_logic lab=g}
C {lab_pin.sym} 1320 630 0 1 {name=l123 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1320 600 0 1 {name=l124 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MS3 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l125 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1480 600 0 0 {name=l126 sig_type=std_logic lab=g}
C {lab_pin.sym} 1520 630 0 1 {name=l127 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1520 600 0 1 {name=l128 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=MS4 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l129 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1680 600 0 0 {name=l130 sig_type=std_logic lab=g}
C {lab_pin.sym} 1720 630 0 1 {name=l131 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1720 600 0 1 {name=l132 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=MS5 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 570 0 1 {name=l133 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1880 600 0 0 {name=l134 sig_type=std_logic lab=g}
C {lab_pin.sym} 1920 630 0 1 {name=l135 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1920 600 0 1 {name=l136 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MS6 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l137 sig_type=std_logic lab=s5}
C {lab_pin.sym} 2080 600 0 0 {name=l138 sig_type=std_logic lab=g}
C {lab_pin.sym} 2120 630 0 1 {name=l139 sig_type=std_logic lab=s6}
C {lab_pin.sym} 2120 600 0 1 {name=l140 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=MS7 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l141 sig_type=std_logic lab=s6}
C {lab_pin.sym} 2280 600 0 0 {name=l142 sig_type=std_logic lab=g}
C {lab_pin.sym} 2320 630 0 1 {name=l143 sig_type=std_logic lab=s7}
C {lab_pin.sym} 2320 600 0 1 {name=l144 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=MS8 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l145 sig_type=std_logic lab=s7}
C {lab_pin.sym} 2480 600 0 0 {name=l146 sig_type=std_logic lab=g}
C {lab_pin.sym} 2520 630 0 1 {name=l147 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2520 600 0 1 {name=l148 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 40 0 0 {name=MST l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 10 0 1 {name=l149 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2380 40 0 0 {name=l150 sig_type=std_logic lab=startb}
C {lab_pin.sym} 2420 70 0 1 {name=l151 sig_type=std_logic lab=st}
C {lab_pin.sym} 2420 40 0 1 {name=l152 sig_type=std_logic lab=vssa}
T {start-up, pulls pb} 2440 76 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MSTE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l153 sig_type=std_logic lab=st}
C {lab_pin.sym} 2380 200 0 0 {name=l154 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 230 0 1 {name=l155 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2420 200 0 1 {name=l156 sig_type=std_logic lab=vssa}
T {leg off with en low} 2440 236 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -160 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 1 {name=l157 sig_type=std_logic lab=startb}
C {lab_pin.sym} 2580 -160 0 0 {name=l158 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2620 -190 0 1 {name=l159 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2620 -160 0 1 {name=l160 sig_type=std_logic lab=vdda}
T {sense inverter} 2640 -124 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l161 sig_type=std_logic lab=startb}
C {lab_pin.sym} 2580 0 0 0 {name=l162 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2620 30 0 1 {name=l163 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2620 0 0 1 {name=l164 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -160 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 1 {name=l165 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2780 -160 0 0 {name=l166 sig_type=std_logic lab=startb}
C {lab_pin.sym} 2820 -190 0 1 {name=l167 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2820 -160 0 1 {name=l168 sig_type=std_logic lab=vdda}
T {ready driver} 2840 -124 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l169 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2780 0 0 0 {name=l170 sig_type=std_logic lab=startb}
C {lab_pin.sym} 2820 30 0 1 {name=l171 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2820 0 0 1 {name=l172 sig_type=std_logic lab=vssa}
C {capa.sym} 3000 0 0 0 {name=CW1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 -30 0 0 {name=l173 sig_type=std_logic lab=pb}
C {lab_pin.sym} 3000 30 0 0 {name=l174 sig_type=std_logic lab=vssa}
T {wire estimate} 3040 36 0 0 0.2 0.2 {}
C {capa.sym} 3120 0 0 0 {name=CW2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3120 -30 0 0 {name=l175 sig_type=std_logic lab=g}
C {lab_pin.sym} 3120 30 0 0 {name=l176 sig_type=std_logic lab=vssa}
T {wire estimate} 3160 36 0 0 0.2 0.2 {}
C {capa.sym} 3240 0 0 0 {name=CW3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3240 -30 0 0 {name=l177 sig_type=std_logic lab=a}
C {lab_pin.sym} 3240 30 0 0 {name=l178 sig_type=std_logic lab=vssa}
T {wire estimate} 3280 36 0 0 0.2 0.2 {}
C {capa.sym} 3360 0 0 0 {name=CW4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3360 -30 0 0 {name=l179 sig_type=std_logic lab=vr}
C {lab_pin.sym} 3360 30 0 0 {name=l180 sig_type=std_logic lab=vssa}
T {wire estimate} 3400 36 0 0 0.2 0.2 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=vdda}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=vssa}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=en}
C {opin.sym} -300 -40 0 0 {name=p4 lab=iramp}
C {opin.sym} -300 0 0 0 {name=p5 lab=ibias}
C {opin.sym} -300 40 0 0 {name=p6 lab=ready}
T {Typed out by ptat_core_sch.py. Change the script, not this file.} -300 -300 0 0 0.3 0.3 {}
