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
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=MPU l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 380 -160 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 -190 0 1 {name=l15 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 420 -160 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {holds mirror off, L 2u: at 0.13u its leak into pb cut iramp 0.45% at ff 85 C} 440 -124 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 920 -130 0 1 {name=l33 sig_type=std_logic lab=ac}
C {lab_pin.sym} 880 -160 0 0 {name=l34 sig_type=std_logic lab=pb}
C {lab_pin.sym} 920 -190 0 1 {name=l35 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 920 -160 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {unit} 940 -124 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -160 0 0 {name=MPR1 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l37 sig_type=std_logic lab=ir}
C {lab_pin.sym} 1080 -160 0 0 {name=l38 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1120 -190 0 1 {name=l39 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1120 -160 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {iramp, 2 units} 1140 -124 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -160 0 0 {name=MPR2 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l41 sig_type=std_logic lab=ir}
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
C {lab_pin.sym} 1720 -130 0 1 {name=l49 sig_type=std_logic lab=sc}
C {lab_pin.sym} 1680 -160 0 0 {name=l50 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1720 -190 0 1 {name=l51 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1720 -160 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {1:4 sense copy} 1740 -124 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -90 0 0 {name=MCA l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -60 0 1 {name=l53 sig_type=std_logic lab=a}
C {lab_pin.sym} 880 -90 0 0 {name=l54 sig_type=std_logic lab=pc}
C {lab_pin.sym} 920 -120 0 1 {name=l55 sig_type=std_logic lab=ac}
C {lab_pin.sym} 920 -90 0 1 {name=l56 sig_type=std_logic lab=vdda}
T {cascode, MPA V_SD off the supply} 940 -54 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -90 0 0 {name=MCR1 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -60 0 1 {name=l57 sig_type=std_logic lab=iramp}
C {lab_pin.sym} 1080 -90 0 0 {name=l58 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1120 -120 0 1 {name=l59 sig_type=std_logic lab=ir}
C {lab_pin.sym} 1120 -90 0 1 {name=l60 sig_type=std_logic lab=vdda}
T {iramp cascode, saturated to 0.66 V at slow} 1140 -54 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -90 0 0 {name=MCR2 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -60 0 1 {name=l61 sig_type=std_logic lab=iramp}
C {lab_pin.sym} 1280 -90 0 0 {name=l62 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1320 -120 0 1 {name=l63 sig_type=std_logic lab=ir}
C {lab_pin.sym} 1320 -90 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -90 0 0 {name=MCS l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -60 0 1 {name=l65 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1680 -90 0 0 {name=l66 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1720 -120 0 1 {name=l67 sig_type=std_logic lab=sc}
C {lab_pin.sym} 1720 -90 0 1 {name=l68 sig_type=std_logic lab=vdda}
T {cascoded, so sense stays low while pc holds the core off} 1740 -54 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -160 0 0 {name=MPC l=64u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l69 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1880 -160 0 0 {name=l70 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1920 -190 0 1 {name=l71 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1920 -160 0 1 {name=l72 sig_type=std_logic lab=vdda}
T {V_SD of the units about 0.15 V at ss -40 C} 1940 -124 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 280 0 0 {name=MB1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 250 0 1 {name=l73 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1880 280 0 0 {name=l74 sig_type=std_logic lab=g}
C {lab_pin.sym} 1920 310 0 1 {name=l75 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1920 280 0 1 {name=l76 sig_type=std_logic lab=vssa}
T {bias sink, I_0/4} 1940 316 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 280 0 0 {name=MB2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 250 0 1 {name=l77 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2080 280 0 0 {name=l78 sig_type=std_logic lab=g}
C {lab_pin.sym} 2120 310 0 1 {name=l79 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2120 280 0 1 {name=l80 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 280 0 0 {name=MB3 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 250 0 1 {name=l81 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2280 280 0 0 {name=l82 sig_type=std_logic lab=g}
C {lab_pin.sym} 2320 310 0 1 {name=l83 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2320 280 0 1 {name=l84 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 280 0 0 {name=MB4 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 250 0 1 {name=l85 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2480 280 0 0 {name=l86 sig_type=std_logic lab=g}
C {lab_pin.sym} 2520 310 0 1 {name=l87 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2520 280 0 1 {name=l88 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 0 {name=MC2T l=2u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 10 0 1 {name=l89 sig_type=std_logic lab=a}
C {lab_pin.sym} 480 40 0 0 {name=l90 sig_type=std_logic lab=a}
C {lab_pin.sym} 520 70 0 1 {name=l91 sig_type=std_logic lab=c2}
C {lab_pin.sym} 520 40 0 1 {name=l92 sig_type=std_logic lab=vssa}
T {self-cascode top, W/L 16 times MC2} 540 76 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 40 0 0 {name=MC2 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 10 0 1 {name=l93 sig_type=std_logic lab=c2}
C {lab_pin.sym} 680 40 0 0 {name=l94 sig_type=std_logic lab=a}
C {lab_pin.sym} 720 70 0 1 {name=l95 sig_type=std_logic lab=d2}
C {lab_pin.sym} 720 40 0 1 {name=l96 sig_type=std_logic lab=vssa}
T {V_GS above 4 U_T, so D2 = D3} 740 76 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 40 0 0 {name=MC3T l=2u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=l97 sig_type=std_logic lab=pb}
C {lab_pin.sym} 980 40 0 0 {name=l98 sig_type=std_logic lab=a}
C {lab_pin.sym} 1020 70 0 1 {name=l99 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1020 40 0 1 {name=l100 sig_type=std_logic lab=vssa}
T {keeps d3 still as pb follows the supply} 1040 76 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 40 0 0 {name=MC3 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 10 0 1 {name=l101 sig_type=std_logic lab=c3}
C {lab_pin.sym} 880 40 0 0 {name=l102 sig_type=std_logic lab=a}
C {lab_pin.sym} 920 70 0 1 {name=l103 sig_type=std_logic lab=d3}
C {lab_pin.sym} 920 40 0 1 {name=l104 sig_type=std_logic lab=vssa}
T {matched to MC2} 940 76 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M2 l=2u w=160u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l105 sig_type=std_logic lab=d2}
C {lab_pin.sym} 680 200 0 0 {name=l106 sig_type=std_logic lab=g}
C {lab_pin.sym} 720 230 0 1 {name=l107 sig_type=std_logic lab=x}
C {lab_pin.sym} 720 200 0 1 {name=l108 sig_type=std_logic lab=vssa}
T {20 units of M1} 740 236 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l109 sig_type=std_logic lab=x}
C {lab_pin.sym} 680 360 0 0 {name=l110 sig_type=std_logic lab=g}
C {lab_pin.sym} 720 390 0 1 {name=l111 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 360 0 1 {name=l112 sig_type=std_logic lab=vssa}
T {unit, W/L 4 for weak inversion} 740 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M3 l=2u w=160u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l113 sig_type=std_logic lab=d3}
C {lab_pin.sym} 880 200 0 0 {name=l114 sig_type=std_logic lab=g}
C {lab_pin.sym} 920 230 0 1 {name=l115 sig_type=std_logic lab=vr}
C {lab_pin.sym} 920 200 0 1 {name=l116 sig_type=std_logic lab=vssa}
T {matched to M2} 940 236 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R1 w=1e-6 l=125.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 1200 170 0 0 {name=l117 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1200 230 0 0 {name=l118 sig_type=std_logic lab=r1}
T {rppd segment} 1240 236 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 200 0 0 {name=R2 w=1e-6 l=125.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 1320 170 0 0 {name=l119 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1320 230 0 0 {name=l120 sig_type=std_logic lab=r2}
C {sg13g2_pr/rppd.sym} 1440 200 0 0 {name=R3 w=1e-6 l=125.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 1440 170 0 0 {name=l121 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1440 230 0 0 {name=l122 sig_type=std_logic lab=r3}
C {sg13g2_pr/rppd.sym} 1560 200 0 0 {name=R4 w=1e-6 l=125.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 1560 170 0 0 {name=l123 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1560 230 0 0 {name=l124 sig_type=std_logic lab=r4}
C {sg13g2_pr/rppd.sym} 1680 200 0 0 {name=R5 w=1e-6 l=125.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 1680 170 0 0 {name=l125 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1680 230 0 0 {name=l126 sig_type=std_logic lab=r5}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=R6 w=1e-6 l=125.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 1800 170 0 0 {name=l127 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1800 230 0 0 {name=l128 sig_type=std_logic lab=r6}
C {sg13g2_pr/rppd.sym} 1920 200 0 0 {name=R7 w=1e-6 l=125.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 1920 170 0 0 {name=l129 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1920 230 0 0 {name=l130 sig_type=std_logic lab=r7}
C {sg13g2_pr/rppd.sym} 2040 200 0 0 {name=R8 w=1e-6 l=125.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 2040 170 0 0 {name=l131 sig_type=std_logic lab=r7}
C {lab_pin.sym} 2040 230 0 0 {name=l132 sig_type=std_logic lab=r8}
C {sg13g2_pr/rppd.sym} 2160 200 0 0 {name=R9 w=1e-6 l=125.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 2160 170 0 0 {name=l133 sig_type=std_logic lab=r8}
C {lab_pin.sym} 2160 230 0 0 {name=l134 sig_type=std_logic lab=r9}
C {sg13g2_pr/rppd.sym} 2280 200 0 0 {name=R10 w=1e-6 l=125.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 2280 170 0 0 {name=l135 sig_type=std_logic lab=r9}
C {lab_pin.sym} 2280 230 0 0 {name=l136 sig_type=std_logic lab=r10}
C {sg13g2_pr/rhigh.sym} 2400 200 0 0 {name=RH1 w=0.5e-6 l=8.2e-6 model=rhigh body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 2400 170 0 0 {name=l137 sig_type=std_logic lab=r10}
C {lab_pin.sym} 2400 230 0 0 {name=l138 sig_type=std_logic lab=r11}
T {rhigh 12% of R, least worst-corner bow} 2440 236 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2520 200 0 0 {name=RH2 w=0.5e-6 l=8.2e-6 model=rhigh body=vssa spiceprefix=X m=1 b=0}
C {lab_pin.sym} 2520 170 0 0 {name=l139 sig_type=std_logic lab=r11}
C {lab_pin.sym} 2520 230 0 0 {name=l140 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -20 0 0 {name=MSF l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -50 0 1 {name=l141 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1080 -20 0 0 {name=l142 sig_type=std_logic lab=a}
C {lab_pin.sym} 1120 10 0 1 {name=l143 sig_type=std_logic lab=g}
C {lab_pin.sym} 1120 -20 0 1 {name=l144 sig_type=std_logic lab=vssa}
T {level shift, long for V_GS} 1140 16 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 440 0 0 {name=MK1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 410 0 1 {name=l145 sig_type=std_logic lab=g}
C {lab_pin.sym} 1080 440 0 0 {name=l146 sig_type=std_logic lab=g}
C {lab_pin.sym} 1120 470 0 1 {name=l147 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1120 440 0 1 {name=l148 sig_type=std_logic lab=vssa}
T {follower sink, 4 units in series} 1140 476 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=MK2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l149 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1280 440 0 0 {name=l150 sig_type=std_logic lab=g}
C {lab_pin.sym} 1320 470 0 1 {name=l151 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1320 440 0 1 {name=l152 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 440 0 0 {name=MK3 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 410 0 1 {name=l153 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1480 440 0 0 {name=l154 sig_type=std_logic lab=g}
C {lab_pin.sym} 1520 470 0 1 {name=l155 sig_type=std_logic lab=k3}
C {lab_pin.sym} 1520 440 0 1 {name=l156 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 440 0 0 {name=MK4 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 410 0 1 {name=l157 sig_type=std_logic lab=k3}
C {lab_pin.sym} 1680 440 0 0 {name=l158 sig_type=std_logic lab=g}
C {lab_pin.sym} 1720 470 0 1 {name=l159 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1720 440 0 1 {name=l160 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -160 0 0 {name=MLK1 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l161 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 2080 -160 0 0 {name=l162 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2120 -190 0 1 {name=l163 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2120 -160 0 1 {name=l164 sig_type=std_logic lab=vdda}
T {leaker, 19 to 67 nA over corners} 2140 -124 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -160 0 0 {name=MLK2 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 1 {name=l165 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 2280 -160 0 0 {name=l166 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2320 -190 0 1 {name=l167 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 2320 -160 0 1 {name=l168 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -160 0 0 {name=MLK3 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 1 {name=l169 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 2480 -160 0 0 {name=l170 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2520 -190 0 1 {name=l171 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 2520 -160 0 1 {name=l172 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -160 0 0 {name=MLK4 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -130 0 1 {name=l173 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 2680 -160 0 0 {name=l174 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2720 -190 0 1 {name=l175 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 2720 -160 0 1 {name=l176 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=MLD l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l177 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 2880 0 0 0 {name=l178 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 2920 30 0 1 {name=l179 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2920 0 0 1 {name=l180 sig_type=std_logic lab=vssa}
T {unit diode} 2940 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MS1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l181 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1080 600 0 0 {name=l182 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 1120 630 0 1 {name=l183 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1120 600 0 1 {name=l184 sig_type=std_logic lab=vssa}
T {pull-down, 8 units in series, 3 to 13 nA} 1140 636 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MS2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l185 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1280 600 0 0 {name=l186 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 1320 630 0 1 {name=l187 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1320 600 0 1 {name=l188 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MS3 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l189 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1480 600 0 0 {name=l190 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 1520 630 0 1 {name=l191 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1520 600 0 1 {name=l192 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=MS4 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l193 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1680 600 0 0 {name=l194 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 1720 630 0 1 {name=l195 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1720 600 0 1 {name=l196 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=MS5 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 570 0 1 {name=l197 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1880 600 0 0 {name=l198 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 1920 630 0 1 {name=l199 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1920 600 0 1 {name=l200 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MS6 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l201 sig_type=std_logic lab=s5}
C {lab_pin.sym} 2080 600 0 0 {name=l202 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 2120 630 0 1 {name=l203 sig_type=std_logic lab=s6}
C {lab_pin.sym} 2120 600 0 1 {name=l204 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=MS7 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l205 sig_type=std_logic lab=s6}
C {lab_pin.sym} 2280 600 0 0 {name=l206 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 2320 630 0 1 {name=l207 sig_type=std_logic lab=s7}
C {lab_pin.sym} 2320 600 0 1 {name=l208 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=MS8 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l209 sig_type=std_logic lab=s7}
C {lab_pin.sym} 2480 600 0 0 {name=l210 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 2520 630 0 1 {name=l211 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2520 600 0 1 {name=l212 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 40 0 0 {name=MST l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 10 0 1 {name=l213 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2380 40 0 0 {name=l214 sig_type=std_logic lab=startb}
C {lab_pin.sym} 2420 70 0 1 {name=l215 sig_type=std_logic lab=st1}
C {lab_pin.sym} 2420 40 0 1 {name=l216 sig_type=std_logic lab=vssa}
T {start-up, pulls pb} 2440 76 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 120 0 0 {name=MST2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 90 0 1 {name=l217 sig_type=std_logic lab=st1}
C {lab_pin.sym} 2380 120 0 0 {name=l218 sig_type=std_logic lab=startb}
C {lab_pin.sym} 2420 150 0 1 {name=l219 sig_type=std_logic lab=st}
C {lab_pin.sym} 2420 120 0 1 {name=l220 sig_type=std_logic lab=vssa}
T {stacked: one 0.13u device leaked 2 nA from pb at ff 85 C} 2440 156 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 120 0 0 {name=MSTC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 90 0 1 {name=l221 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2580 120 0 0 {name=l222 sig_type=std_logic lab=startb}
C {lab_pin.sym} 2620 150 0 1 {name=l223 sig_type=std_logic lab=st}
C {lab_pin.sym} 2620 120 0 1 {name=l224 sig_type=std_logic lab=vssa}
T {start-up, pulls the cascode gates} 2640 156 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MSTE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l225 sig_type=std_logic lab=st}
C {lab_pin.sym} 2380 200 0 0 {name=l226 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 230 0 1 {name=l227 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2420 200 0 1 {name=l228 sig_type=std_logic lab=vssa}
T {leg off with en low} 2440 236 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -160 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 1 {name=l229 sig_type=std_logic lab=startb}
C {lab_pin.sym} 2580 -160 0 0 {name=l230 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2620 -190 0 1 {name=l231 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2620 -160 0 1 {name=l232 sig_type=std_logic lab=vdda}
T {sense inverter} 2640 -124 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l233 sig_type=std_logic lab=startb}
C {lab_pin.sym} 2580 0 0 0 {name=l234 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2620 30 0 1 {name=l235 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2620 0 0 1 {name=l236 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -160 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 1 {name=l237 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2780 -160 0 0 {name=l238 sig_type=std_logic lab=startb}
C {lab_pin.sym} 2820 -190 0 1 {name=l239 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2820 -160 0 1 {name=l240 sig_type=std_logic lab=vdda}
T {ready driver} 2840 -124 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l241 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2780 0 0 0 {name=l242 sig_type=std_logic lab=startb}
C {lab_pin.sym} 2820 30 0 1 {name=l243 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2820 0 0 1 {name=l244 sig_type=std_logic lab=vssa}
C {capa.sym} 3000 0 0 0 {name=CW1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 -30 0 0 {name=l245 sig_type=std_logic lab=pb}
C {lab_pin.sym} 3000 30 0 0 {name=l246 sig_type=std_logic lab=vssa}
T {wire estimate} 3040 36 0 0 0.2 0.2 {}
C {capa.sym} 3120 0 0 0 {name=CW2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3120 -30 0 0 {name=l247 sig_type=std_logic lab=g}
C {lab_pin.sym} 3120 30 0 0 {name=l248 sig_type=std_logic lab=vssa}
T {wire estimate} 3160 36 0 0 0.2 0.2 {}
C {capa.sym} 3240 0 0 0 {name=CW3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3240 -30 0 0 {name=l249 sig_type=std_logic lab=a}
C {lab_pin.sym} 3240 30 0 0 {name=l250 sig_type=std_logic lab=vssa}
T {wire estimate} 3280 36 0 0 0.2 0.2 {}
C {capa.sym} 3360 0 0 0 {name=CW4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3360 -30 0 0 {name=l251 sig_type=std_logic lab=vr}
C {lab_pin.sym} 3360 30 0 0 {name=l252 sig_type=std_logic lab=vssa}
T {wire estimate} 3400 36 0 0 0.2 0.2 {}
C {capa.sym} 3480 0 0 0 {name=CW5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3480 -30 0 0 {name=l253 sig_type=std_logic lab=en}
C {lab_pin.sym} 3480 30 0 0 {name=l254 sig_type=std_logic lab=vssa}
T {wire estimate} 3520 36 0 0 0.2 0.2 {}
C {capa.sym} 3600 0 0 0 {name=CW6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3600 -30 0 0 {name=l255 sig_type=std_logic lab=iramp}
C {lab_pin.sym} 3600 30 0 0 {name=l256 sig_type=std_logic lab=vssa}
T {wire estimate} 3640 36 0 0 0.2 0.2 {}
C {capa.sym} 3720 0 0 0 {name=CW7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3720 -30 0 0 {name=l257 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3720 30 0 0 {name=l258 sig_type=std_logic lab=vssa}
T {wire estimate} 3760 36 0 0 0.2 0.2 {}
C {capa.sym} 3840 0 0 0 {name=CW8 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3840 -30 0 0 {name=l259 sig_type=std_logic lab=ready}
C {lab_pin.sym} 3840 30 0 0 {name=l260 sig_type=std_logic lab=vssa}
T {wire estimate} 3880 36 0 0 0.2 0.2 {}
C {capa.sym} 3960 0 0 0 {name=CW9 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3960 -30 0 0 {name=l261 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 3960 30 0 0 {name=l262 sig_type=std_logic lab=vssa}
T {wire estimate} 4000 36 0 0 0.2 0.2 {}
C {capa.sym} 4080 0 0 0 {name=CW10 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4080 -30 0 0 {name=l263 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 4080 30 0 0 {name=l264 sig_type=std_logic lab=vssa}
T {wire estimate} 4120 36 0 0 0.2 0.2 {}
C {capa.sym} 4200 0 0 0 {name=CW11 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4200 -30 0 0 {name=l265 sig_type=std_logic lab=pc}
C {lab_pin.sym} 4200 30 0 0 {name=l266 sig_type=std_logic lab=vssa}
T {wire estimate} 4240 36 0 0 0.2 0.2 {}
C {capa.sym} 4320 0 0 0 {name=CW12 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4320 -30 0 0 {name=l267 sig_type=std_logic lab=sense}
C {lab_pin.sym} 4320 30 0 0 {name=l268 sig_type=std_logic lab=vssa}
T {wire estimate} 4360 36 0 0 0.2 0.2 {}
C {capa.sym} 3000 120 0 0 {name=CW13 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 90 0 0 {name=l269 sig_type=std_logic lab=startb}
C {lab_pin.sym} 3000 150 0 0 {name=l270 sig_type=std_logic lab=vssa}
T {wire estimate} 3040 156 0 0 0.2 0.2 {}
C {capa.sym} 3120 120 0 0 {name=CW14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3120 90 0 0 {name=l271 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 3120 150 0 0 {name=l272 sig_type=std_logic lab=vssa}
T {wire estimate} 3160 156 0 0 0.2 0.2 {}
C {capa.sym} 3240 120 0 0 {name=CW15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3240 90 0 0 {name=l273 sig_type=std_logic lab=st}
C {lab_pin.sym} 3240 150 0 0 {name=l274 sig_type=std_logic lab=vssa}
T {wire estimate} 3280 156 0 0 0.2 0.2 {}
C {capa.sym} 3360 120 0 0 {name=CW16 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3360 90 0 0 {name=l275 sig_type=std_logic lab=ac}
C {lab_pin.sym} 3360 150 0 0 {name=l276 sig_type=std_logic lab=vssa}
T {wire estimate} 3400 156 0 0 0.2 0.2 {}
C {capa.sym} 3480 120 0 0 {name=CW17 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3480 90 0 0 {name=l277 sig_type=std_logic lab=ir}
C {lab_pin.sym} 3480 150 0 0 {name=l278 sig_type=std_logic lab=vssa}
T {wire estimate} 3520 156 0 0 0.2 0.2 {}
C {capa.sym} 3600 120 0 0 {name=CW18 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3600 90 0 0 {name=l279 sig_type=std_logic lab=sc}
C {lab_pin.sym} 3600 150 0 0 {name=l280 sig_type=std_logic lab=vssa}
T {wire estimate} 3640 156 0 0 0.2 0.2 {}
C {capa.sym} 3720 120 0 0 {name=CW19 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3720 90 0 0 {name=l281 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3720 150 0 0 {name=l282 sig_type=std_logic lab=vssa}
T {wire estimate} 3760 156 0 0 0.2 0.2 {}
C {capa.sym} 3840 120 0 0 {name=CW20 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3840 90 0 0 {name=l283 sig_type=std_logic lab=c3}
C {lab_pin.sym} 3840 150 0 0 {name=l284 sig_type=std_logic lab=vssa}
T {wire estimate} 3880 156 0 0 0.2 0.2 {}
C {capa.sym} 3960 120 0 0 {name=CW21 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3960 90 0 0 {name=l285 sig_type=std_logic lab=d2}
C {lab_pin.sym} 3960 150 0 0 {name=l286 sig_type=std_logic lab=vssa}
T {wire estimate} 4000 156 0 0 0.2 0.2 {}
C {capa.sym} 4080 120 0 0 {name=CW22 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4080 90 0 0 {name=l287 sig_type=std_logic lab=d3}
C {lab_pin.sym} 4080 150 0 0 {name=l288 sig_type=std_logic lab=vssa}
T {wire estimate} 4120 156 0 0 0.2 0.2 {}
C {capa.sym} 4200 120 0 0 {name=CW23 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4200 90 0 0 {name=l289 sig_type=std_logic lab=x}
C {lab_pin.sym} 4200 150 0 0 {name=l290 sig_type=std_logic lab=vssa}
T {wire estimate} 4240 156 0 0 0.2 0.2 {}
C {capa.sym} 4320 120 0 0 {name=CW24 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4320 90 0 0 {name=l291 sig_type=std_logic lab=st1}
C {lab_pin.sym} 4320 150 0 0 {name=l292 sig_type=std_logic lab=vssa}
T {wire estimate} 4360 156 0 0 0.2 0.2 {}
C {capa.sym} 3000 240 0 0 {name=CW25 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 210 0 0 {name=l293 sig_type=std_logic lab=k1}
C {lab_pin.sym} 3000 270 0 0 {name=l294 sig_type=std_logic lab=vssa}
T {wire estimate} 3040 276 0 0 0.2 0.2 {}
C {capa.sym} 3120 240 0 0 {name=CW26 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3120 210 0 0 {name=l295 sig_type=std_logic lab=k2}
C {lab_pin.sym} 3120 270 0 0 {name=l296 sig_type=std_logic lab=vssa}
T {wire estimate} 3160 276 0 0 0.2 0.2 {}
C {capa.sym} 3240 240 0 0 {name=CW27 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3240 210 0 0 {name=l297 sig_type=std_logic lab=k3}
C {lab_pin.sym} 3240 270 0 0 {name=l298 sig_type=std_logic lab=vssa}
T {wire estimate} 3280 276 0 0 0.2 0.2 {}
C {capa.sym} 3360 240 0 0 {name=CW28 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3360 210 0 0 {name=l299 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3360 270 0 0 {name=l300 sig_type=std_logic lab=vssa}
T {wire estimate} 3400 276 0 0 0.2 0.2 {}
C {capa.sym} 3480 240 0 0 {name=CW29 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3480 210 0 0 {name=l301 sig_type=std_logic lab=b2}
C {lab_pin.sym} 3480 270 0 0 {name=l302 sig_type=std_logic lab=vssa}
T {wire estimate} 3520 276 0 0 0.2 0.2 {}
C {capa.sym} 3600 240 0 0 {name=CW30 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3600 210 0 0 {name=l303 sig_type=std_logic lab=b3}
C {lab_pin.sym} 3600 270 0 0 {name=l304 sig_type=std_logic lab=vssa}
T {wire estimate} 3640 276 0 0 0.2 0.2 {}
C {capa.sym} 3720 240 0 0 {name=CW31 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3720 210 0 0 {name=l305 sig_type=std_logic lab=s1}
C {lab_pin.sym} 3720 270 0 0 {name=l306 sig_type=std_logic lab=vssa}
T {wire estimate} 3760 276 0 0 0.2 0.2 {}
C {capa.sym} 3840 240 0 0 {name=CW32 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3840 210 0 0 {name=l307 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3840 270 0 0 {name=l308 sig_type=std_logic lab=vssa}
T {wire estimate} 3880 276 0 0 0.2 0.2 {}
C {capa.sym} 3960 240 0 0 {name=CW33 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3960 210 0 0 {name=l309 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3960 270 0 0 {name=l310 sig_type=std_logic lab=vssa}
T {wire estimate} 4000 276 0 0 0.2 0.2 {}
C {capa.sym} 4080 240 0 0 {name=CW34 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4080 210 0 0 {name=l311 sig_type=std_logic lab=s4}
C {lab_pin.sym} 4080 270 0 0 {name=l312 sig_type=std_logic lab=vssa}
T {wire estimate} 4120 276 0 0 0.2 0.2 {}
C {capa.sym} 4200 240 0 0 {name=CW35 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4200 210 0 0 {name=l313 sig_type=std_logic lab=s5}
C {lab_pin.sym} 4200 270 0 0 {name=l314 sig_type=std_logic lab=vssa}
T {wire estimate} 4240 276 0 0 0.2 0.2 {}
C {capa.sym} 4320 240 0 0 {name=CW36 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4320 210 0 0 {name=l315 sig_type=std_logic lab=s6}
C {lab_pin.sym} 4320 270 0 0 {name=l316 sig_type=std_logic lab=vssa}
T {wire estimate} 4360 276 0 0 0.2 0.2 {}
C {capa.sym} 3000 360 0 0 {name=CW37 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 330 0 0 {name=l317 sig_type=std_logic lab=s7}
C {lab_pin.sym} 3000 390 0 0 {name=l318 sig_type=std_logic lab=vssa}
T {wire estimate} 3040 396 0 0 0.2 0.2 {}
C {capa.sym} 3120 360 0 0 {name=CW38 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3120 330 0 0 {name=l319 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 3120 390 0 0 {name=l320 sig_type=std_logic lab=vssa}
T {wire estimate} 3160 396 0 0 0.2 0.2 {}
C {capa.sym} 3240 360 0 0 {name=CW39 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3240 330 0 0 {name=l321 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 3240 390 0 0 {name=l322 sig_type=std_logic lab=vssa}
T {wire estimate} 3280 396 0 0 0.2 0.2 {}
C {capa.sym} 3360 360 0 0 {name=CW40 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3360 330 0 0 {name=l323 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 3360 390 0 0 {name=l324 sig_type=std_logic lab=vssa}
T {wire estimate} 3400 396 0 0 0.2 0.2 {}
C {capa.sym} 3480 360 0 0 {name=CW41 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3480 330 0 0 {name=l325 sig_type=std_logic lab=r1}
C {lab_pin.sym} 3480 390 0 0 {name=l326 sig_type=std_logic lab=vssa}
T {wire estimate} 3520 396 0 0 0.2 0.2 {}
C {capa.sym} 3600 360 0 0 {name=CW42 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3600 330 0 0 {name=l327 sig_type=std_logic lab=r2}
C {lab_pin.sym} 3600 390 0 0 {name=l328 sig_type=std_logic lab=vssa}
T {wire estimate} 3640 396 0 0 0.2 0.2 {}
C {capa.sym} 3720 360 0 0 {name=CW43 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3720 330 0 0 {name=l329 sig_type=std_logic lab=r3}
C {lab_pin.sym} 3720 390 0 0 {name=l330 sig_type=std_logic lab=vssa}
T {wire estimate} 3760 396 0 0 0.2 0.2 {}
C {capa.sym} 3840 360 0 0 {name=CW44 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3840 330 0 0 {name=l331 sig_type=std_logic lab=r4}
C {lab_pin.sym} 3840 390 0 0 {name=l332 sig_type=std_logic lab=vssa}
T {wire estimate} 3880 396 0 0 0.2 0.2 {}
C {capa.sym} 3960 360 0 0 {name=CW45 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3960 330 0 0 {name=l333 sig_type=std_logic lab=r5}
C {lab_pin.sym} 3960 390 0 0 {name=l334 sig_type=std_logic lab=vssa}
T {wire estimate} 4000 396 0 0 0.2 0.2 {}
C {capa.sym} 4080 360 0 0 {name=CW46 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4080 330 0 0 {name=l335 sig_type=std_logic lab=r6}
C {lab_pin.sym} 4080 390 0 0 {name=l336 sig_type=std_logic lab=vssa}
T {wire estimate} 4120 396 0 0 0.2 0.2 {}
C {capa.sym} 4200 360 0 0 {name=CW47 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4200 330 0 0 {name=l337 sig_type=std_logic lab=r7}
C {lab_pin.sym} 4200 390 0 0 {name=l338 sig_type=std_logic lab=vssa}
T {wire estimate} 4240 396 0 0 0.2 0.2 {}
C {capa.sym} 4320 360 0 0 {name=CW48 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4320 330 0 0 {name=l339 sig_type=std_logic lab=r8}
C {lab_pin.sym} 4320 390 0 0 {name=l340 sig_type=std_logic lab=vssa}
T {wire estimate} 4360 396 0 0 0.2 0.2 {}
C {capa.sym} 3000 480 0 0 {name=CW49 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 450 0 0 {name=l341 sig_type=std_logic lab=r9}
C {lab_pin.sym} 3000 510 0 0 {name=l342 sig_type=std_logic lab=vssa}
T {wire estimate} 3040 516 0 0 0.2 0.2 {}
C {capa.sym} 3120 480 0 0 {name=CW50 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3120 450 0 0 {name=l343 sig_type=std_logic lab=r10}
C {lab_pin.sym} 3120 510 0 0 {name=l344 sig_type=std_logic lab=vssa}
T {wire estimate} 3160 516 0 0 0.2 0.2 {}
C {capa.sym} 3240 480 0 0 {name=CW51 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3240 450 0 0 {name=l345 sig_type=std_logic lab=r11}
C {lab_pin.sym} 3240 510 0 0 {name=l346 sig_type=std_logic lab=vssa}
T {wire estimate} 3280 516 0 0 0.2 0.2 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=vdda}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=vssa}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=en}
C {opin.sym} -300 -40 0 0 {name=p4 lab=iramp}
C {opin.sym} -300 0 0 0 {name=p5 lab=ibias}
C {opin.sym} -300 40 0 0 {name=p6 lab=ready}
T {Typed out by ptat_core_sch.py. Change the script, not this file.} -300 -300 0 0 0.3 0.3 {}
