v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -400 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -500 -360 0 0 {name=p_vssa lab=vssa}
C {ipin.sym} -500 -320 0 0 {name=p_en lab=en}
C {iopin.sym} -500 -280 0 0 {name=p_iramp lab=iramp}
C {iopin.sym} -500 -240 0 0 {name=p_ramp lab=ramp}
C {ipin.sym} -500 -200 0 0 {name=p_cmp lab=cmp}
C {opin.sym} -500 -160 0 0 {name=p_osc lab=osc}
T {ENABLE} -400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -320 -100 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -70 0 1 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} -280 -100 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} -320 100 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 130 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -280 100 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {capa.sym} -300 400 0 0 {name=C6 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -300 370 0 1 {name=l9 sig_type=std_logic lab=en}
C {lab_pin.sym} -300 430 0 1 {name=l10 sig_type=std_logic lab=vssa}
T {wire estimate} -240 410 0 0 0.2 0.2 {}
C {capa.sym} -300 600 0 0 {name=C9 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -300 570 0 1 {name=l11 sig_type=std_logic lab=enb}
C {lab_pin.sym} -300 630 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {wire estimate} -240 610 0 0 0.2 0.2 {}
C {capa.sym} -300 800 0 0 {name=C10 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -300 770 0 1 {name=l13 sig_type=std_logic lab=cmp}
C {lab_pin.sym} -300 830 0 1 {name=l14 sig_type=std_logic lab=vssa}
T {wire estimate} -240 810 0 0 0.2 0.2 {}
T {RESET LATCH} 100 -560 0 0 0.3 0.3 {}
T {qb = nor(cmp, q), q = nor(done, qb, enb), done and q next to the outputs} 100 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 -300 0 0 {name=l16 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 120 -270 0 1 {name=l17 sig_type=std_logic lab=a1}
C {lab_pin.sym} 120 -300 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l19 sig_type=std_logic lab=a1}
C {lab_pin.sym} 80 -100 0 0 {name=l20 sig_type=std_logic lab=q}
C {lab_pin.sym} 120 -70 0 1 {name=l21 sig_type=std_logic lab=qb}
C {lab_pin.sym} 120 -100 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l23 sig_type=std_logic lab=qb}
C {lab_pin.sym} 80 200 0 0 {name=l24 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 120 230 0 1 {name=l25 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 120 200 0 1 {name=l26 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l27 sig_type=std_logic lab=qb}
C {lab_pin.sym} 80 400 0 0 {name=l28 sig_type=std_logic lab=q}
C {lab_pin.sym} 120 430 0 1 {name=l29 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 120 400 0 1 {name=l30 sig_type=std_logic lab=vssa}
C {capa.sym} 100 600 0 0 {name=C11 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 100 570 0 1 {name=l31 sig_type=std_logic lab=a1}
C {lab_pin.sym} 100 630 0 1 {name=l32 sig_type=std_logic lab=vssa}
T {wire estimate} 160 610 0 0 0.2 0.2 {}
C {capa.sym} 100 800 0 0 {name=C12 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 100 770 0 1 {name=l33 sig_type=std_logic lab=qb}
C {lab_pin.sym} 100 830 0 1 {name=l34 sig_type=std_logic lab=vssa}
T {wire estimate} 160 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=M7 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 -400 0 0 {name=l36 sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 -370 0 1 {name=l37 sig_type=std_logic lab=b1}
C {lab_pin.sym} 520 -400 0 1 {name=l38 sig_type=std_logic lab=vdda}
T {q is held low when disabled} 580 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M8 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l39 sig_type=std_logic lab=b1}
C {lab_pin.sym} 480 -200 0 0 {name=l40 sig_type=std_logic lab=qb}
C {lab_pin.sym} 520 -170 0 1 {name=l41 sig_type=std_logic lab=b2}
C {lab_pin.sym} 520 -200 0 1 {name=l42 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M9 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l43 sig_type=std_logic lab=b2}
C {lab_pin.sym} 480 0 0 0 {name=l44 sig_type=std_logic lab=done}
C {lab_pin.sym} 520 30 0 1 {name=l45 sig_type=std_logic lab=q}
C {lab_pin.sym} 520 0 0 1 {name=l46 sig_type=std_logic lab=vdda}
T {done on the device at q, so no stack node floats when the pulse ends} 580 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l47 sig_type=std_logic lab=q}
C {lab_pin.sym} 480 200 0 0 {name=l48 sig_type=std_logic lab=done}
C {lab_pin.sym} 520 230 0 1 {name=l49 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 520 200 0 1 {name=l50 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l51 sig_type=std_logic lab=q}
C {lab_pin.sym} 480 400 0 0 {name=l52 sig_type=std_logic lab=qb}
C {lab_pin.sym} 520 430 0 1 {name=l53 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 520 400 0 1 {name=l54 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l55 sig_type=std_logic lab=q}
C {lab_pin.sym} 480 600 0 0 {name=l56 sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 630 0 1 {name=l57 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 520 600 0 1 {name=l58 sig_type=std_logic lab=vssa}
C {capa.sym} 500 800 0 0 {name=C13 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 500 770 0 1 {name=l59 sig_type=std_logic lab=b1}
C {lab_pin.sym} 500 830 0 1 {name=l60 sig_type=std_logic lab=vssa}
T {wire estimate} 560 810 0 0 0.2 0.2 {}
C {capa.sym} 500 1000 0 0 {name=C14 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 500 970 0 1 {name=l61 sig_type=std_logic lab=b2}
C {lab_pin.sym} 500 1030 0 1 {name=l62 sig_type=std_logic lab=vssa}
T {wire estimate} 560 1010 0 0 0.2 0.2 {}
C {capa.sym} 500 1200 0 0 {name=C15 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 500 1170 0 1 {name=l63 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 1230 0 1 {name=l64 sig_type=std_logic lab=vssa}
T {wire estimate} 560 1210 0 0 0.2 0.2 {}
T {DRIVERS} 1000 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l65 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 980 -100 0 0 {name=l66 sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 -70 0 1 {name=l67 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1020 -100 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l69 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 980 100 0 0 {name=l70 sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 130 0 1 {name=l71 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 100 0 1 {name=l72 sig_type=std_logic lab=vssa}
C {capa.sym} 1000 400 0 0 {name=C16 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 370 0 1 {name=l73 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1000 430 0 1 {name=l74 sig_type=std_logic lab=vssa}
T {wire estimate} 1060 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l75 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1380 -300 0 0 {name=l76 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1420 -270 0 1 {name=l77 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1420 -300 0 1 {name=l78 sig_type=std_logic lab=vdda}
T {rst = nand(rstb, en) keeps the switch on as the ramp clamp when disabled} 1480 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l79 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1380 -100 0 0 {name=l80 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 -70 0 1 {name=l81 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1420 -100 0 1 {name=l82 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l83 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1380 100 0 0 {name=l84 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1420 130 0 1 {name=l85 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1420 100 0 1 {name=l86 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l87 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1380 300 0 0 {name=l88 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 330 0 1 {name=l89 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1420 300 0 1 {name=l90 sig_type=std_logic lab=vssa}
C {capa.sym} 1400 500 0 0 {name=C17 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1400 470 0 1 {name=l91 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1400 530 0 1 {name=l92 sig_type=std_logic lab=vssa}
T {wire estimate} 1460 510 0 0 0.2 0.2 {}
C {capa.sym} 1400 700 0 0 {name=C18 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1400 670 0 1 {name=l93 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1400 730 0 1 {name=l94 sig_type=std_logic lab=vssa}
T {wire estimate} 1460 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=M20 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l95 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1780 -100 0 0 {name=l96 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1820 -70 0 1 {name=l97 sig_type=std_logic lab=osc}
C {lab_pin.sym} 1820 -100 0 1 {name=l98 sig_type=std_logic lab=vdda}
T {drives a standard-cell input} 1880 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l99 sig_type=std_logic lab=osc}
C {lab_pin.sym} 1780 100 0 0 {name=l100 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1820 130 0 1 {name=l101 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1820 100 0 1 {name=l102 sig_type=std_logic lab=vssa}
C {capa.sym} 1800 400 0 0 {name=C4 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 370 0 1 {name=l103 sig_type=std_logic lab=osc}
C {lab_pin.sym} 1800 430 0 1 {name=l104 sig_type=std_logic lab=vssa}
T {wire estimate} 1860 410 0 0 0.2 0.2 {}
T {RAMP, SWITCH AND STEERING} 2300 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -300 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 1 {name=l105 sig_type=std_logic lab=iramp}
C {lab_pin.sym} 2280 -300 0 0 {name=l106 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2320 -270 0 1 {name=l107 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2320 -300 0 1 {name=l108 sig_type=std_logic lab=vssa}
T {iramp into the ramp while charging} 2380 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -100 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 1 {name=l109 sig_type=std_logic lab=iramp}
C {lab_pin.sym} 2280 -100 0 0 {name=l110 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2320 -70 0 1 {name=l111 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2320 -100 0 1 {name=l112 sig_type=std_logic lab=vdda}
T {iramp into cp during reset, PMOS because its off leakage is 100x below an NMOS} 2380 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l113 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2280 200 0 0 {name=l114 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2320 230 0 1 {name=l115 sig_type=std_logic lab=sw}
C {lab_pin.sym} 2320 200 0 1 {name=l116 sig_type=std_logic lab=vssa}
T {stacked pair: 0.3 nA off leakage at ff 85 C, 2 kOhm on at ss 85 C 1.08 V} 2380 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=l117 sig_type=std_logic lab=sw}
C {lab_pin.sym} 2280 400 0 0 {name=l118 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2320 430 0 1 {name=l119 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2320 400 0 1 {name=l120 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 2600 600 0 0 {name=C7 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 570 0 1 {name=l121 sig_type=std_logic lab=sw}
C {lab_pin.sym} 2600 630 0 1 {name=l122 sig_type=std_logic lab=vssa}
T {20 fF: both devices open together, and the edges of rst kicked sw to -0.31 V} 2660 610 0 0 0.2 0.2 {}
C {capa.sym} 2600 900 0 0 {name=C19 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2600 870 0 1 {name=l123 sig_type=std_logic lab=sw}
C {lab_pin.sym} 2600 930 0 1 {name=l124 sig_type=std_logic lab=vssa}
T {wire estimate} 2660 910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 250 0 0 {name=C1 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 220 0 1 {name=l125 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2900 280 0 1 {name=l126 sig_type=std_logic lab=vssa}
T {2.5 pF of the 2.6 pF ramp node} 2960 260 0 0 0.2 0.2 {}
C {capa.sym} 3200 250 0 0 {name=C3 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3200 220 0 1 {name=l127 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 3200 280 0 1 {name=l128 sig_type=std_logic lab=vssa}
T {wire estimate} 3260 260 0 0 0.2 0.2 {}
C {capa.sym} 3200 -200 0 0 {name=C5 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3200 -230 0 1 {name=l129 sig_type=std_logic lab=iramp}
C {lab_pin.sym} 3200 -170 0 1 {name=l130 sig_type=std_logic lab=vssa}
T {wire estimate} 3260 -190 0 0 0.2 0.2 {}
T {PULSE TIMER} 3700 -560 0 0 0.3 0.3 {}
T {cp charges from iramp until M28 pulls dn low, so the pulse tracks the period} 3700 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3700 250 0 0 {name=C2 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 220 0 1 {name=l131 sig_type=std_logic lab=cp}
C {lab_pin.sym} 3700 280 0 1 {name=l132 sig_type=std_logic lab=vssa}
T {45 fF, about 54 ns at 500 nA} 3760 260 0 0 0.2 0.2 {}
C {capa.sym} 3700 550 0 0 {name=C20 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3700 520 0 1 {name=l133 sig_type=std_logic lab=cp}
C {lab_pin.sym} 3700 580 0 1 {name=l134 sig_type=std_logic lab=vssa}
T {wire estimate} 3760 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 250 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 220 0 1 {name=l135 sig_type=std_logic lab=cp}
C {lab_pin.sym} 4080 250 0 0 {name=l136 sig_type=std_logic lab=dly}
C {lab_pin.sym} 4120 280 0 1 {name=l137 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 4120 250 0 1 {name=l138 sig_type=std_logic lab=vssa}
T {slow gate on purpose} 4180 230 0 0 0.2 0.2 {}
T {CLEAR DELAY} 3700 900 0 0 0.3 0.3 {}
T {cp is cleared once dly has risen through M25, some tens of ns after q falls, whatever cmp does} 3700 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 1200 0 0 {name=M37 l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 1170 0 1 {name=l139 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3680 1200 0 0 {name=l140 sig_type=std_logic lab=q}
C {lab_pin.sym} 3720 1230 0 1 {name=l141 sig_type=std_logic lab=dly}
C {lab_pin.sym} 3720 1200 0 1 {name=l142 sig_type=std_logic lab=vdda}
T {weak and long, sets the delay with C28; a PMOS for its low gate leakage in power-down} 3780 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1400 0 0 {name=M38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 1370 0 1 {name=l143 sig_type=std_logic lab=dly}
C {lab_pin.sym} 3680 1400 0 0 {name=l144 sig_type=std_logic lab=q}
C {lab_pin.sym} 3720 1430 0 1 {name=l145 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3720 1400 0 1 {name=l146 sig_type=std_logic lab=vssa}
T {fast fall, so M25 opens as the pulse starts} 3780 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 1300 0 0 {name=C28 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 1270 0 1 {name=l147 sig_type=std_logic lab=dly}
C {lab_pin.sym} 4000 1330 0 1 {name=l148 sig_type=std_logic lab=vssa}
T {45 fF delay capacitor} 4060 1310 0 0 0.2 0.2 {}
C {capa.sym} 4000 1600 0 0 {name=C26 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 4000 1570 0 1 {name=l149 sig_type=std_logic lab=dly}
C {lab_pin.sym} 4000 1630 0 1 {name=l150 sig_type=std_logic lab=vssa}
T {wire estimate} 4060 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 650 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 620 0 1 {name=l151 sig_type=std_logic lab=cp}
C {lab_pin.sym} 4080 650 0 0 {name=l152 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4120 680 0 1 {name=l153 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 4120 650 0 1 {name=l154 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -100 0 0 {name=M27 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -130 0 1 {name=l155 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4480 -100 0 0 {name=l156 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4520 -70 0 1 {name=l157 sig_type=std_logic lab=dn}
C {lab_pin.sym} 4520 -100 0 1 {name=l158 sig_type=std_logic lab=vdda}
T {weak load, trip near one VT of M28} 4580 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -350 0 0 {name=M32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -380 0 1 {name=l159 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4480 -350 0 0 {name=l160 sig_type=std_logic lab=en}
C {lab_pin.sym} 4520 -320 0 1 {name=l161 sig_type=std_logic lab=dn}
C {lab_pin.sym} 4520 -350 0 1 {name=l162 sig_type=std_logic lab=vdda}
T {holds dn high when disabled; a floating dn drew 3.6 uA through the next stage} 4580 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 100 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 70 0 1 {name=l163 sig_type=std_logic lab=dn}
C {lab_pin.sym} 4480 100 0 0 {name=l164 sig_type=std_logic lab=cp}
C {lab_pin.sym} 4520 130 0 1 {name=l165 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 4520 100 0 1 {name=l166 sig_type=std_logic lab=vssa}
C {capa.sym} 4500 400 0 0 {name=C21 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 4500 370 0 1 {name=l167 sig_type=std_logic lab=dn}
C {lab_pin.sym} 4500 430 0 1 {name=l168 sig_type=std_logic lab=vssa}
T {wire estimate} 4560 410 0 0 0.2 0.2 {}
T {SCHMITT TRIGGER} 4900 -560 0 0 0.3 0.3 {}
T {gives done a fast edge from the slow dn} 4900 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -300 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -330 0 1 {name=l169 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4880 -300 0 0 {name=l170 sig_type=std_logic lab=dn}
C {lab_pin.sym} 4920 -270 0 1 {name=l171 sig_type=std_logic lab=sp}
C {lab_pin.sym} 4920 -300 0 1 {name=l172 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -100 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -130 0 1 {name=l173 sig_type=std_logic lab=sp}
C {lab_pin.sym} 4880 -100 0 0 {name=l174 sig_type=std_logic lab=dn}
C {lab_pin.sym} 4920 -70 0 1 {name=l175 sig_type=std_logic lab=done}
C {lab_pin.sym} 4920 -100 0 1 {name=l176 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 100 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 70 0 1 {name=l177 sig_type=std_logic lab=done}
C {lab_pin.sym} 4880 100 0 0 {name=l178 sig_type=std_logic lab=dn}
C {lab_pin.sym} 4920 130 0 1 {name=l179 sig_type=std_logic lab=sn}
C {lab_pin.sym} 4920 100 0 1 {name=l180 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 300 0 0 {name=M29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 270 0 1 {name=l181 sig_type=std_logic lab=sn}
C {lab_pin.sym} 4880 300 0 0 {name=l182 sig_type=std_logic lab=dn}
C {lab_pin.sym} 4920 330 0 1 {name=l183 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 4920 300 0 1 {name=l184 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 -300 0 0 {name=M35 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 -330 0 1 {name=l185 sig_type=std_logic lab=sp}
C {lab_pin.sym} 5280 -300 0 0 {name=l186 sig_type=std_logic lab=done}
C {lab_pin.sym} 5320 -270 0 1 {name=l187 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 5320 -300 0 1 {name=l188 sig_type=std_logic lab=vdda}
T {hysteresis} 5380 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 300 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 270 0 1 {name=l189 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 5280 300 0 0 {name=l190 sig_type=std_logic lab=done}
C {lab_pin.sym} 5320 330 0 1 {name=l191 sig_type=std_logic lab=sn}
C {lab_pin.sym} 5320 300 0 1 {name=l192 sig_type=std_logic lab=vssa}
T {hysteresis} 5380 280 0 0 0.2 0.2 {}
C {capa.sym} 5300 600 0 0 {name=C22 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 5300 570 0 1 {name=l193 sig_type=std_logic lab=sp}
C {lab_pin.sym} 5300 630 0 1 {name=l194 sig_type=std_logic lab=vssa}
T {wire estimate} 5360 610 0 0 0.2 0.2 {}
C {capa.sym} 5300 800 0 0 {name=C23 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 5300 770 0 1 {name=l195 sig_type=std_logic lab=sn}
C {lab_pin.sym} 5300 830 0 1 {name=l196 sig_type=std_logic lab=vssa}
T {wire estimate} 5360 810 0 0 0.2 0.2 {}
C {capa.sym} 5300 1000 0 0 {name=C24 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 5300 970 0 1 {name=l197 sig_type=std_logic lab=done}
C {lab_pin.sym} 5300 1030 0 1 {name=l198 sig_type=std_logic lab=vssa}
T {wire estimate} 5360 1010 0 0 0.2 0.2 {}
T {Typed out by osc_ramp_sch.py. Change the script, not this file.} -500 -600 0 0 0.3 0.3 {}
