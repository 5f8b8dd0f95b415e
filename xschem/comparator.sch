v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -400 -360 0 0 {name=p_vssa lab=vssa}
C {ipin.sym} -400 -320 0 0 {name=p_en lab=en}
C {iopin.sym} -400 -280 0 0 {name=p_ibias lab=ibias}
C {ipin.sym} -400 -240 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -200 0 0 {name=p_inn lab=inn}
C {opin.sym} -400 -160 0 0 {name=p_out lab=out}
T {ENABLE} -400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -320 -100 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -70 0 1 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} -280 -100 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} -320 100 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 130 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -280 100 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {capa.sym} -300 400 0 0 {name=C2 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -300 370 0 1 {name=l9 sig_type=std_logic lab=en}
C {lab_pin.sym} -300 430 0 1 {name=l10 sig_type=std_logic lab=vssa}
T {wire estimate} -240 410 0 0 0.2 0.2 {}
C {capa.sym} -300 600 0 0 {name=C3 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -300 570 0 1 {name=l11 sig_type=std_logic lab=enb}
C {lab_pin.sym} -300 630 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {wire estimate} -240 610 0 0 0.2 0.2 {}
T {BIAS} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 330 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {own diode on ibias, so the ramp mirror never sees this stage} 80 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 500 0 0 {name=l18 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 530 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 500 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} 480 300 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 520 330 0 1 {name=l23 sig_type=std_logic lab=nms}
C {lab_pin.sym} 520 300 0 1 {name=l24 sig_type=std_logic lab=vssa}
T {1:1 copy into the PMOS diode} 580 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l25 sig_type=std_logic lab=nms}
C {lab_pin.sym} 480 500 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 520 530 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 520 500 0 1 {name=l28 sig_type=std_logic lab=vssa}
T {short device cuts the leg, a long NMOS alone leaks at fast 85 C} 580 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 -300 0 0 {name=l30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 -270 0 1 {name=l31 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 -300 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 -100 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 520 -70 0 1 {name=l35 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 -100 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {pulls pb up, tail and load off} 580 -120 0 0 0.2 0.2 {}
C {capa.sym} 0 700 0 0 {name=C4 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 670 0 1 {name=l37 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 730 0 1 {name=l38 sig_type=std_logic lab=vssa}
T {wire estimate} 60 710 0 0 0.2 0.2 {}
C {capa.sym} 500 700 0 0 {name=C5 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 500 670 0 1 {name=l39 sig_type=std_logic lab=nms}
C {lab_pin.sym} 500 730 0 1 {name=l40 sig_type=std_logic lab=vssa}
T {wire estimate} 560 710 0 0 0.2 0.2 {}
C {capa.sym} 500 900 0 0 {name=C6 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 500 870 0 1 {name=l41 sig_type=std_logic lab=pb}
C {lab_pin.sym} 500 930 0 1 {name=l42 sig_type=std_logic lab=vssa}
T {wire estimate} 560 910 0 0 0.2 0.2 {}
T {INPUT STAGE} 1100 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l43 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1080 -300 0 0 {name=l44 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1120 -270 0 1 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1120 -300 0 1 {name=l46 sig_type=std_logic lab=vdda}
T {tail 2 x ibias} 1180 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 -100 0 0 {name=l48 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1020 -70 0 1 {name=l49 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1020 -100 0 1 {name=l50 sig_type=std_logic lab=vdda}
T {|VGS| about 0.43 V at ss -40 C, ramp and vth fit below 0.4 V} 1080 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 -100 0 0 {name=l52 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1320 -70 0 1 {name=l53 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1320 -100 0 1 {name=l54 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l55 sig_type=std_logic lab=d1}
C {lab_pin.sym} 980 300 0 0 {name=l56 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1020 330 0 1 {name=l57 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 300 0 1 {name=l58 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=M11 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l59 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1280 300 0 0 {name=l60 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1320 330 0 1 {name=l61 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1320 300 0 1 {name=l62 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l63 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1280 500 0 0 {name=l64 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1320 530 0 1 {name=l65 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1320 500 0 1 {name=l66 sig_type=std_logic lab=vssa}
C {capa.sym} 1100 700 0 0 {name=C7 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1100 670 0 1 {name=l67 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1100 730 0 1 {name=l68 sig_type=std_logic lab=vssa}
T {wire estimate} 1160 710 0 0 0.2 0.2 {}
C {capa.sym} 1100 900 0 0 {name=C8 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1100 870 0 1 {name=l69 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1100 930 0 1 {name=l70 sig_type=std_logic lab=vssa}
T {wire estimate} 1160 910 0 0 0.2 0.2 {}
C {capa.sym} 1300 700 0 0 {name=C9 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1300 670 0 1 {name=l71 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1300 730 0 1 {name=l72 sig_type=std_logic lab=vssa}
T {wire estimate} 1360 710 0 0 0.2 0.2 {}
C {capa.sym} 1000 1100 0 0 {name=C10 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 1070 0 1 {name=l73 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1000 1130 0 1 {name=l74 sig_type=std_logic lab=vssa}
T {wire estimate} 1060 1110 0 0 0.2 0.2 {}
C {capa.sym} 1300 1100 0 0 {name=C11 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1300 1070 0 1 {name=l75 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1300 1130 0 1 {name=l76 sig_type=std_logic lab=vssa}
T {wire estimate} 1360 1110 0 0 0.2 0.2 {}
T {SECOND STAGE AND OUTPUT} 1900 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -300 0 0 {name=M14 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 1 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1880 -300 0 0 {name=l78 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1920 -270 0 1 {name=l79 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1920 -300 0 1 {name=l80 sig_type=std_logic lab=vdda}
T {2 x ibias} 1980 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1880 -100 0 0 {name=l82 sig_type=std_logic lab=en}
C {lab_pin.sym} 1920 -70 0 1 {name=l83 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1920 -100 0 1 {name=l84 sig_type=std_logic lab=vdda}
T {out held low when disabled} 1980 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 270 0 1 {name=l85 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1880 300 0 0 {name=l86 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1920 330 0 1 {name=l87 sig_type=std_logic lab=css}
C {lab_pin.sym} 1920 300 0 1 {name=l88 sig_type=std_logic lab=vssa}
T {twice M11, balanced against M14} 1980 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 500 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 470 0 1 {name=l89 sig_type=std_logic lab=css}
C {lab_pin.sym} 1880 500 0 0 {name=l90 sig_type=std_logic lab=en}
C {lab_pin.sym} 1920 530 0 1 {name=l91 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1920 500 0 1 {name=l92 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -100 0 0 {name=M18 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 1 {name=l93 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2480 -100 0 0 {name=l94 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2520 -70 0 1 {name=l95 sig_type=std_logic lab=out}
C {lab_pin.sym} 2520 -100 0 1 {name=l96 sig_type=std_logic lab=vdda}
T {L of 0.5u limits crowbar on the slow n2 edge} 2580 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 300 0 0 {name=M17 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l97 sig_type=std_logic lab=out}
C {lab_pin.sym} 2480 300 0 0 {name=l98 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2520 330 0 1 {name=l99 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2520 300 0 1 {name=l100 sig_type=std_logic lab=vssa}
C {capa.sym} 1900 700 0 0 {name=C12 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1900 670 0 1 {name=l101 sig_type=std_logic lab=css}
C {lab_pin.sym} 1900 730 0 1 {name=l102 sig_type=std_logic lab=vssa}
T {wire estimate} 1960 710 0 0 0.2 0.2 {}
C {capa.sym} 1900 900 0 0 {name=C13 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1900 870 0 1 {name=l103 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1900 930 0 1 {name=l104 sig_type=std_logic lab=vssa}
T {wire estimate} 1960 910 0 0 0.2 0.2 {}
C {capa.sym} 2500 600 0 0 {name=C1 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2500 570 0 1 {name=l105 sig_type=std_logic lab=out}
C {lab_pin.sym} 2500 630 0 1 {name=l106 sig_type=std_logic lab=vssa}
T {wire estimate} 2560 610 0 0 0.2 0.2 {}
T {Typed out by comparator_sch.py. Change the script, not this file.} -500 -600 0 0 0.3 0.3 {}
