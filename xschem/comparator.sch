v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -500 -180 -500 {}
N -180 -500 340 -500 {}
N 340 -500 460 -500 {}
N 460 -500 660 -500 {}
N 660 -500 1260 -500 {}
N 1260 -500 1380 -500 {}
N 1380 -500 1560 -500 {}
N 1560 -500 1720 -500 {}
N -400 500 -180 500 {}
N -180 500 80 500 {}
N 80 500 220 500 {}
N 220 500 340 500 {}
N 340 500 600 500 {}
N 600 500 720 500 {}
N 720 500 860 500 {}
N 860 500 1260 500 {}
N 1260 500 1560 500 {}
N 1560 500 1720 500 {}
N -180 -200 -160 -200 {}
N -180 200 -160 200 {}
N -180 -500 -180 -230 {}
N -180 230 -180 500 {}
N -220 -200 -220 0 {}
N -220 0 -220 200 {}
N -380 0 -220 0 {}
N -180 -170 -180 0 {}
N -180 0 -180 170 {}
N -180 0 -100 0 {}
N 80 300 100 300 {}
N 220 300 240 300 {}
N 80 330 80 500 {}
N 220 330 220 500 {}
N 80 150 80 240 {}
N 80 240 80 270 {}
N 80 150 220 150 {}
N 220 150 220 270 {}
N 40 240 40 300 {}
N 40 240 80 240 {}
N 150 300 180 300 {}
N -60 150 80 150 {}
N 340 150 360 150 {}
N 340 300 360 300 {}
N 220 150 300 150 {}
N 340 180 340 230 {}
N 340 230 340 270 {}
N 340 330 340 500 {}
N 280 300 300 300 {}
N 340 -300 360 -300 {}
N 460 -300 480 -300 {}
N 340 -500 340 -330 {}
N 460 -500 460 -330 {}
N 340 -270 340 -240 {}
N 340 -240 340 -200 {}
N 340 -200 340 120 {}
N 300 -300 300 -240 {}
N 300 -240 340 -240 {}
N 460 -270 460 -200 {}
N 340 -200 460 -200 {}
N 400 -300 420 -300 {}
N 300 -440 300 -300 {}
N 300 -440 600 -440 {}
N 600 -440 900 -440 {}
N 900 -440 1180 -440 {}
N 1180 -440 1180 -350 {}
N 660 -350 680 -350 {}
N 660 -500 660 -380 {}
N 600 -440 600 -350 {}
N 600 -350 620 -350 {}
N 600 -150 620 -150 {}
N 700 -150 720 -150 {}
N 660 -320 660 -250 {}
N 600 -250 660 -250 {}
N 660 -250 690 -250 {}
N 690 -250 720 -250 {}
N 600 -250 600 -180 {}
N 720 -250 720 -180 {}
N 460 -150 560 -150 {}
N 760 -150 900 -150 {}
N 600 250 620 250 {}
N 720 250 740 250 {}
N 600 280 600 500 {}
N 720 280 720 500 {}
N 600 -120 600 60 {}
N 600 60 600 190 {}
N 600 190 600 220 {}
N 560 190 560 250 {}
N 560 190 600 190 {}
N 600 190 680 190 {}
N 680 190 680 250 {}
N 720 -120 720 100 {}
N 720 100 720 220 {}
N 860 250 880 250 {}
N 860 280 860 500 {}
N 800 250 820 250 {}
N 720 100 780 100 {}
N 780 100 860 100 {}
N 860 100 1200 100 {}
N 1200 100 1200 150 {}
N 860 100 860 220 {}
N 1260 -350 1280 -350 {}
N 1380 -350 1400 -350 {}
N 1260 -500 1260 -380 {}
N 1380 -500 1380 -380 {}
N 1180 -350 1220 -350 {}
N 1320 -350 1340 -350 {}
N 1260 150 1280 150 {}
N 1260 300 1280 300 {}
N 1200 150 1220 150 {}
N 1260 -320 1260 -250 {}
N 1260 -250 1260 0 {}
N 1260 0 1260 120 {}
N 1380 -320 1380 -250 {}
N 1260 -250 1380 -250 {}
N 1260 180 1260 230 {}
N 1260 230 1260 270 {}
N 1260 330 1260 500 {}
N 1200 300 1220 300 {}
N 1560 -200 1580 -200 {}
N 1560 150 1580 150 {}
N 1560 -500 1560 -230 {}
N 1560 180 1560 500 {}
N 1520 -200 1520 0 {}
N 1520 0 1520 150 {}
N 1260 0 1320 0 {}
N 1320 0 1520 0 {}
N 1560 -170 1560 0 {}
N 1560 0 1560 120 {}
N 1560 0 1700 0 {}
C {iopin.sym} -400 -500 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -400 500 0 0 {name=p_vssa lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -200 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 200 0 1 {name=l2 sig_type=std_logic lab=vssa}
C {ipin.sym} -380 0 0 0 {name=p_en lab=en}
C {lab_pin.sym} -100 0 0 1 {name=l3 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 300 0 0 {name=M1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 300 0 1 {name=l6 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 300 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 150 300 0 0 {name=l8 sig_type=std_logic lab=enb}
C {iopin.sym} -60 150 0 0 {name=p_ibias lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 150 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 150 0 1 {name=l10 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 300 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 300 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 300 0 0 {name=l12 sig_type=std_logic lab=en}
C {lab_wire.sym} 340 230 0 0 {name=l13 sig_type=std_logic lab=nms}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -300 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -300 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -300 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -300 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 400 -300 0 0 {name=l17 sig_type=std_logic lab=en}
C {lab_wire.sym} 900 -440 0 0 {name=l19 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -350 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -350 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -150 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -150 0 1 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -150 0 0 {name=l22 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 690 -250 0 0 {name=l23 sig_type=std_logic lab=tail}
C {ipin.sym} 460 -150 0 0 {name=p_inp lab=inp}
C {ipin.sym} 900 -150 0 1 {name=p_inn lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 250 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 250 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 250 0 0 {name=M11 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 250 0 1 {name=l28 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 600 60 0 0 {name=l29 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 250 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 250 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 800 250 0 0 {name=l32 sig_type=std_logic lab=enb}
C {lab_wire.sym} 780 100 0 0 {name=l33 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -350 0 0 {name=M14 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -350 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -350 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -350 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1320 -350 0 0 {name=l37 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 150 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 150 0 1 {name=l38 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 300 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 300 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1200 300 0 0 {name=l40 sig_type=std_logic lab=en}
C {lab_wire.sym} 1260 230 0 0 {name=l41 sig_type=std_logic lab=css}
C {lab_wire.sym} 1320 0 0 0 {name=l43 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -200 0 0 {name=M18 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -200 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 150 0 0 {name=M17 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 150 0 1 {name=l46 sig_type=std_logic lab=vssa}
C {opin.sym} 1700 0 0 0 {name=p_out lab=out}
T {ENABLE} -300 -470 0 0 0.3 0.3 {}
T {minimum inverter} -330 260 0 0 0.2 0.2 {}
T {BIAS} 0 -470 0 0 0.3 0.3 {}
T {own diode on ibias, the ramp mirror never sees this stage} -120 360 0 0 0.2 0.2 {}
T {M2 shorts ibias when disabled} 150 350 0 0 0.2 0.2 {}
T {1:1 copy into the PMOS diode} 360 95 0 0 0.2 0.2 {}
T {short device cuts the leg, a long NMOS alone leaks at fast 85 C} 260 400 0 0 0.2 0.2 {}
T {pulls pb up, tail and load off} 380 -395 0 0 0.2 0.2 {}
T {INPUT STAGE} 560 -470 0 0 0.3 0.3 {}
T {tail 2 x ibias} 700 -395 0 0 0.2 0.2 {}
T {|VGS| about 0.43 V at ss -40 C, ramp and vth fit below 0.4 V} 380 -210 0 0 0.2 0.2 {}
T {1u / 1u mirror load} 560 330 0 0 0.2 0.2 {}
T {holds n1 low when disabled} 800 330 0 0 0.2 0.2 {}
T {SECOND STAGE AND OUTPUT} 1200 -470 0 0 0.3 0.3 {}
T {2 x ibias} 1180 -395 0 0 0.2 0.2 {}
T {out held low when disabled} 1400 -395 0 0 0.2 0.2 {}
T {twice M11, balanced against M14} 1290 90 0 0 0.2 0.2 {}
T {short device cuts the leg} 1180 380 0 0 0.2 0.2 {}
T {L of 0.5u limits crowbar on the slow n2 edge} 1450 -290 0 0 0.2 0.2 {}
