v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -800 -180 -800 {}
N -180 -800 220 -800 {}
N 220 -800 620 -800 {}
N 620 -800 1060 -800 {}
N 1060 -800 1260 -800 {}
N 1260 -800 1380 -800 {}
N 1380 -800 1560 -800 {}
N 1560 -800 3220 -800 {}
N 3220 -800 3340 -800 {}
N 3340 -800 3620 -800 {}
N 3620 -800 3980 -800 {}
N -400 800 -180 800 {}
N -180 800 220 800 {}
N 220 800 340 800 {}
N 340 800 620 800 {}
N 620 800 740 800 {}
N 740 800 860 800 {}
N 860 800 1060 800 {}
N 1060 800 1260 800 {}
N 1260 800 1560 800 {}
N 1560 800 2020 800 {}
N 2020 800 2120 800 {}
N 2120 800 2620 800 {}
N 2620 800 3620 800 {}
N 3620 800 3980 800 {}
N -180 -200 -160 -200 {}
N -180 200 -160 200 {}
N -180 -800 -180 -230 {}
N -180 230 -180 800 {}
N -220 -200 -220 0 {}
N -220 0 -220 200 {}
N -380 0 -220 0 {}
N -180 -170 -180 0 {}
N -180 0 -180 170 {}
N -180 0 -100 0 {}
N 220 -450 240 -450 {}
N 220 -300 240 -300 {}
N 220 300 240 300 {}
N 340 300 360 300 {}
N 220 -800 220 -480 {}
N 220 330 220 800 {}
N 340 330 340 800 {}
N 220 -420 220 -375 {}
N 220 -375 220 -330 {}
N 220 -270 220 -100 {}
N 220 -100 220 100 {}
N 220 100 220 200 {}
N 220 200 220 270 {}
N 220 200 340 200 {}
N 340 200 340 270 {}
N -380 500 120 500 {}
N 120 -450 120 300 {}
N 120 300 120 500 {}
N 120 -450 180 -450 {}
N 120 300 180 300 {}
N 620 -600 640 -600 {}
N 620 -450 640 -450 {}
N 620 -300 640 -300 {}
N 620 300 640 300 {}
N 740 300 760 300 {}
N 860 300 880 300 {}
N 620 -800 620 -630 {}
N 620 330 620 800 {}
N 740 330 740 800 {}
N 860 330 860 800 {}
N 560 -600 580 -600 {}
N 620 -570 620 -525 {}
N 620 -525 620 -480 {}
N 620 -420 620 -375 {}
N 620 -375 620 -330 {}
N 620 -270 620 -150 {}
N 620 -150 620 100 {}
N 620 100 620 200 {}
N 620 200 620 270 {}
N 620 200 740 200 {}
N 740 200 860 200 {}
N 860 200 860 270 {}
N 740 200 740 270 {}
N 800 300 820 300 {}
N 150 -150 620 -150 {}
N 150 -300 150 -150 {}
N 150 -300 180 -300 {}
N 150 -150 150 380 {}
N 150 380 280 380 {}
N 280 300 280 380 {}
N 280 300 300 300 {}
N 220 -100 480 -100 {}
N 480 -450 480 -100 {}
N 480 -450 580 -450 {}
N 480 -100 480 420 {}
N 480 420 700 420 {}
N 700 300 700 420 {}
N 540 -300 580 -300 {}
N 540 300 580 300 {}
N 540 -300 540 300 {}
N 540 300 540 650 {}
N 1060 -300 1080 -300 {}
N 1060 300 1080 300 {}
N 1060 -800 1060 -330 {}
N 1060 330 1060 800 {}
N 1020 -300 1020 200 {}
N 1020 200 1020 300 {}
N 860 200 1020 200 {}
N 1060 -270 1060 -100 {}
N 1060 -100 1060 0 {}
N 1060 0 1060 270 {}
N 1260 -300 1280 -300 {}
N 1380 -300 1400 -300 {}
N 1260 200 1280 200 {}
N 1260 350 1280 350 {}
N 1260 -800 1260 -330 {}
N 1380 -800 1380 -330 {}
N 1260 380 1260 800 {}
N 1320 -300 1340 -300 {}
N 1200 350 1220 350 {}
N 1060 0 1160 0 {}
N 1160 -300 1220 -300 {}
N 1160 200 1220 200 {}
N 1160 -300 1160 0 {}
N 1160 0 1160 200 {}
N 1260 -270 1260 -200 {}
N 1260 -200 1260 -100 {}
N 1260 -100 1260 100 {}
N 1260 100 1260 170 {}
N 1380 -270 1380 -200 {}
N 1260 -200 1380 -200 {}
N 1260 230 1260 275 {}
N 1260 275 1260 320 {}
N 1560 -300 1580 -300 {}
N 1560 300 1580 300 {}
N 1560 -800 1560 -330 {}
N 1560 330 1560 800 {}
N 1520 -300 1520 0 {}
N 1520 0 1520 300 {}
N 1160 0 1520 0 {}
N 1560 -270 1560 -50 {}
N 1560 -50 1560 270 {}
N 1560 -50 1700 -50 {}
N 1160 -700 1160 -300 {}
N 1160 -700 1960 -700 {}
N 1960 -700 2160 -700 {}
N 2020 -450 2040 -450 {}
N 2220 -450 2240 -450 {}
N 1960 -700 1960 -450 {}
N 1960 -450 1980 -450 {}
N 2160 -700 2160 -450 {}
N 2160 -450 2180 -450 {}
N 2020 -600 2020 -480 {}
N 2020 -600 2120 -600 {}
N 2120 -600 2220 -600 {}
N 2220 -600 2220 -480 {}
N 2120 -660 2120 -600 {}
N 2020 100 2040 100 {}
N 2020 250 2040 250 {}
N 2020 280 2020 800 {}
N 2020 -420 2020 -200 {}
N 2020 -200 2020 70 {}
N 1260 100 1940 100 {}
N 1940 100 1980 100 {}
N 1940 100 1940 250 {}
N 1940 250 1980 250 {}
N 2020 130 2020 160 {}
N 2020 160 2020 175 {}
N 2020 175 2020 220 {}
N 2020 160 2120 160 {}
N 2120 160 2120 200 {}
N 2120 260 2120 800 {}
N 2020 -200 2100 -200 {}
N 2100 -200 2320 -200 {}
N 2320 -200 2500 -200 {}
N 2320 -200 2320 -130 {}
N 2320 -70 2320 -50 {}
N 2220 -420 2220 -350 {}
N 2220 -350 2600 -350 {}
N 2600 -350 2650 -350 {}
N 2650 -350 2840 -350 {}
N 2840 -350 2980 -350 {}
N 2980 -350 3120 -350 {}
N 2600 -350 2600 -280 {}
N 2600 -220 2600 -200 {}
N 2840 0 2860 0 {}
N 2980 0 3000 0 {}
N 2840 -350 2840 -30 {}
N 2980 -350 2980 -30 {}
N 2840 30 2840 50 {}
N 2980 30 2980 50 {}
N 2920 0 2940 0 {}
N 3220 -550 3240 -550 {}
N 3340 -550 3360 -550 {}
N 3220 0 3240 0 {}
N 3220 -800 3220 -580 {}
N 3340 -800 3340 -580 {}
N 3220 30 3220 50 {}
N 3160 -550 3180 -550 {}
N 3290 -550 3300 -550 {}
N 3290 -550 3290 -500 {}
N 3220 -520 3220 -480 {}
N 3220 -480 3220 -200 {}
N 3220 -200 3220 -100 {}
N 3220 -100 3220 -30 {}
N 3340 -520 3340 -480 {}
N 3220 -480 3340 -480 {}
N 3120 -350 3120 0 {}
N 3120 0 3180 0 {}
N 2620 450 2640 450 {}
N 2620 580 2640 580 {}
N 2620 400 2620 420 {}
N 2620 610 2620 800 {}
N 1020 300 1020 720 {}
N 1020 720 2540 720 {}
N 2540 450 2540 580 {}
N 2540 580 2540 720 {}
N 2540 450 2580 450 {}
N 2540 580 2580 580 {}
N 2620 480 2620 515 {}
N 2620 515 2620 550 {}
N 2620 515 2680 515 {}
N 2680 515 2680 530 {}
N 2680 590 2680 610 {}
N 2680 515 2860 515 {}
N 2860 200 2860 515 {}
N 2780 200 2860 200 {}
N 2780 0 2780 200 {}
N 2780 0 2800 0 {}
N 3620 -450 3640 -450 {}
N 3620 -300 3640 -300 {}
N 3620 200 3640 200 {}
N 3620 350 3640 350 {}
N 3620 -800 3620 -480 {}
N 3620 380 3620 800 {}
N 3540 -450 3580 -450 {}
N 3540 -300 3580 -300 {}
N 3540 200 3580 200 {}
N 3540 350 3580 350 {}
N 3540 -450 3540 -300 {}
N 3540 -300 3540 -100 {}
N 3540 -100 3540 200 {}
N 3540 200 3540 350 {}
N 3220 -100 3540 -100 {}
N 3620 -420 3620 -400 {}
N 3620 -400 3620 -385 {}
N 3620 -385 3620 -330 {}
N 3620 -270 3620 0 {}
N 3620 0 3620 60 {}
N 3620 60 3620 170 {}
N 3620 230 3620 275 {}
N 3620 275 3620 300 {}
N 3620 300 3620 320 {}
N 3800 -350 3820 -350 {}
N 3800 250 3820 250 {}
N 3620 -400 3800 -400 {}
N 3800 -400 3800 -380 {}
N 3800 -320 3800 -300 {}
N 3800 200 3800 220 {}
N 3620 300 3800 300 {}
N 3800 280 3800 300 {}
N 3620 0 3720 0 {}
N 3720 -350 3760 -350 {}
N 3720 250 3760 250 {}
N 3720 -350 3720 0 {}
N 3720 0 3720 250 {}
N 3720 250 3720 650 {}
N 540 650 3720 650 {}
C {iopin.sym} -400 -800 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -400 800 0 0 {name=p_vssa lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -200 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 200 0 1 {name=l2 sig_type=std_logic lab=vssa}
C {ipin.sym} -380 0 0 0 {name=p_en lab=en}
C {lab_pin.sym} -100 0 0 1 {name=l3 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -450 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -450 0 1 {name=l6 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -300 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 300 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 300 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 300 0 1 {name=l9 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 220 -375 0 0 {name=l10 sig_type=std_logic lab=a1}
C {lab_wire.sym} 220 100 0 0 {name=l12 sig_type=std_logic lab=qb}
C {ipin.sym} -380 500 0 0 {name=p_cmp lab=cmp}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=M7 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -600 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -450 0 0 {name=M8 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -450 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M9 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -300 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 300 0 1 {name=l18 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 300 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 560 -600 0 0 {name=l21 sig_type=std_logic lab=enb}
C {lab_wire.sym} 620 -525 0 0 {name=l22 sig_type=std_logic lab=b1}
C {lab_wire.sym} 620 -375 0 0 {name=l24 sig_type=std_logic lab=b2}
C {lab_pin.sym} 800 300 0 0 {name=l26 sig_type=std_logic lab=enb}
C {lab_wire.sym} 620 100 0 0 {name=l27 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 0 {name=M14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 300 0 1 {name=l30 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 1060 -100 0 0 {name=l31 sig_type=std_logic lab=rstb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -300 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -300 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -300 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 200 0 1 {name=l35 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 350 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 350 0 1 {name=l36 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1320 -300 0 0 {name=l37 sig_type=std_logic lab=en}
C {lab_pin.sym} 1200 350 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_wire.sym} 1260 -100 0 0 {name=l39 sig_type=std_logic lab=rst}
C {lab_wire.sym} 1260 275 0 0 {name=l40 sig_type=std_logic lab=c3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -300 0 0 {name=M20 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 1 {name=l43 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 300 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 1 {name=l44 sig_type=std_logic lab=vssa}
C {opin.sym} 1700 -50 0 0 {name=p_osc lab=osc}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -450 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -450 0 1 {name=l46 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -450 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 -450 0 1 {name=l47 sig_type=std_logic lab=vdda}
C {iopin.sym} 2120 -660 0 0 {name=p_iramp lab=iramp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 100 0 1 {name=l49 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 250 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 250 0 1 {name=l50 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 2020 175 0 0 {name=l51 sig_type=std_logic lab=sw}
C {sg13g2_pr/cap_cmim.sym} 2120 230 0 0 {name=C7 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 2100 -200 0 0 {name=l53 sig_type=std_logic lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 2320 -100 0 0 {name=C1 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2320 -50 0 1 {name=l54 sig_type=std_logic lab=vssa}
C {iopin.sym} 2500 -200 0 0 {name=p_ramp lab=ramp}
C {lab_wire.sym} 2650 -350 0 0 {name=l56 sig_type=std_logic lab=cp}
C {sg13g2_pr/cap_cmim.sym} 2600 -250 0 0 {name=C2 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -200 0 1 {name=l57 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 0 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 0 0 1 {name=l59 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 0 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 0 0 1 {name=l60 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2840 50 0 1 {name=l61 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2980 50 0 1 {name=l62 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2920 0 0 0 {name=l63 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -550 0 0 {name=M27 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3240 -550 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -550 0 0 {name=M32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 -550 0 1 {name=l65 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3240 0 0 1 {name=l66 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3220 50 0 1 {name=l67 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3160 -550 0 0 {name=l68 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3290 -500 0 0 {name=l69 sig_type=std_logic lab=en}
C {lab_wire.sym} 3220 -200 0 0 {name=l70 sig_type=std_logic lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 450 0 0 {name=M37 l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2640 450 0 1 {name=l72 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 580 0 0 {name=M38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 580 0 1 {name=l73 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2620 400 0 1 {name=l74 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 2680 515 0 0 {name=l75 sig_type=std_logic lab=dly}
C {sg13g2_pr/cap_cmim.sym} 2680 560 0 0 {name=C28 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2680 610 0 1 {name=l76 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -450 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 -450 0 1 {name=l78 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -300 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 -300 0 1 {name=l79 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3640 200 0 1 {name=l80 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 350 0 0 {name=M29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3640 350 0 1 {name=l81 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 3620 -385 0 0 {name=l82 sig_type=std_logic lab=sp}
C {lab_wire.sym} 3620 275 0 0 {name=l83 sig_type=std_logic lab=sn}
C {lab_wire.sym} 3620 60 0 0 {name=l84 sig_type=std_logic lab=done}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 -350 0 0 {name=M35 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -350 0 1 {name=l85 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 250 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 250 0 1 {name=l86 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3800 -300 0 1 {name=l87 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3800 200 0 1 {name=l88 sig_type=std_logic lab=vdda}
T {ENABLE} -300 -760 0 0 0.3 0.3 {}
T {minimum inverter, drives gates only} -330 260 0 0 0.2 0.2 {}
T {RESET LATCH} 120 -760 0 0 0.3 0.3 {}
T {qb = nor(cmp, q) and q = nor(done, qb, enb). done and q sit on the devices next to the outputs,} 120 -720 0 0 0.2 0.2 {}
T {so no stack node is left floating when the pulse ends.} 120 -695 0 0 0.2 0.2 {}
T {M3, M4 at 0.6u: two PMOS in series against M5 and M6} 120 460 0 0 0.2 0.2 {}
T {q is held low when disabled} 650 -640 0 0 0.2 0.2 {}
T {M7 to M9 at 1.8u, M5, M6, M10 to M12 at 0.3u: the drawn q and qb carry about 35 fF each} 560 460 0 0 0.2 0.2 {}
T {DRIVERS} 1000 -760 0 0 0.3 0.3 {}
T {drives the switch and steering gates, M13 and M14 at twice the minimum for the drawn rstb} 980 400 0 0 0.2 0.2 {}
T {rst = nand(rstb, en) holds the switch on as the ramp clamp when disabled} 1180 -420 0 0 0.2 0.2 {}
T {M15, M16 at 0.6u: two in series} 1180 440 0 0 0.2 0.2 {}
T {drives a standard-cell input} 1580 -345 0 0 0.2 0.2 {}
T {RAMP, SWITCH AND STEERING} 1900 -760 0 0 0.3 0.3 {}
T {iramp into the ramp while charging} 1760 -520 0 0 0.2 0.2 {}
T {iramp into cp during reset, PMOS for its low off leakage} 2240 -520 0 0 0.2 0.2 {}
T {stacked pair, 0.3 nA off at ff 85 C, 2 kOhm on at ss 85 C 1.08 V} 1780 460 0 0 0.2 0.2 {}
T {20 fF, both devices open together and the edges of rst kicked sw to -0.31 V} 1780 490 0 0 0.2 0.2 {}
T {2.5 pF of the 2.6 pF ramp node} 2200 -40 0 0 0.2 0.2 {}
T {PULSE TIMER} 2700 -760 0 0 0.3 0.3 {}
T {cp charges from iramp until M28 pulls dn low, so the pulse tracks the period} 2700 -740 0 0 0.2 0.2 {}
T {13.5 fF, since the layout adds about 33 fF of cp wiring} 2470 -300 0 0 0.2 0.2 {}
T {clears cp in a few ns once dly is high} 2840 -95 0 0 0.2 0.2 {}
T {holds cp low when disabled} 2960 60 0 0 0.2 0.2 {}
T {weak load, trips near one VT of M28} 3250 -660 0 0 0.2 0.2 {}
T {holds dn high when disabled} 3250 -640 0 0 0.2 0.2 {}
T {short device, trip near its VT} 3240 60 0 0 0.2 0.2 {}
T {CLEAR DELAY} 2400 300 0 0 0.3 0.3 {}
T {cp is cleared once dly has risen through M25, some tens of ns after q falls, whatever cmp does.} 2400 330 0 0 0.2 0.2 {}
T {done then falls long after the latch has settled, and a comparator still high restarts the pulse.} 2400 350 0 0 0.2 0.2 {}
T {weak and long, sets the delay with C28, a PMOS for its low gate leakage when disabled} 2250 395 0 0 0.2 0.2 {}
T {fast fall, so M25 opens as the pulse starts} 2250 650 0 0 0.2 0.2 {}
T {45 fF delay capacitor} 2700 600 0 0 0.2 0.2 {}
T {slow gate on purpose} 2840 -75 0 0 0.2 0.2 {}
T {SCHMITT TRIGGER} 3500 -760 0 0 0.3 0.3 {}
T {gives done a fast edge from the slow dn} 3500 -740 0 0 0.2 0.2 {}
T {PMOS at 0.3u against minimum NMOS} 3430 430 0 0 0.2 0.2 {}
T {hysteresis} 3820 -400 0 0 0.2 0.2 {}
T {hysteresis} 3820 180 0 0 0.2 0.2 {}
