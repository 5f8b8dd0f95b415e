v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -700 200 -700 {}
N -400 700 1200 700 {}
C {iopin.sym} -400 -700 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -400 700 0 0 {name=p_vssa lab=vssa}
C {ipin.sym} -400 -230 0 0 {name=p_en lab=en}
C {iopin.sym} -400 -500 0 0 {name=p_iref lab=iref}
C {opin.sym} 1300 -300 0 0 {name=p_vref lab=vref}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -160 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -300 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -180 -160 0 1 {name=l2 sig_type=std_logic lab=vssa}
N -180 -700 -180 -330 {}
N -180 -270 -180 -230 {}
N -180 -230 -180 -190 {}
N -180 -130 -180 700 {}
N -400 -230 -240 -230 {}
N -240 -300 -240 -230 {}
N -240 -230 -240 -160 {}
N -220 -300 -240 -300 {}
N -220 -160 -240 -160 {}
N -180 -230 -100 -230 {}
N -100 -230 -100 -650 {}
N -100 -650 1400 -650 {}
N 1400 -650 1400 100 {}
N 1400 100 1240 100 {}
C {lab_wire.sym} -130 -230 0 0 {name=l3 sig_type=std_logic lab=en_b}
N -400 -500 200 -500 {}
N 200 -620 200 -500 {}
N 200 -500 200 -460 {}
N 200 -400 200 -380 {}
C {sg13g2_pr/rppd.sym} 200 -430 0 0 {name=R1 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
N 200 -320 200 -300 {}
C {sg13g2_pr/rppd.sym} 200 -350 0 0 {name=R2 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
N 200 -240 200 -220 {}
C {sg13g2_pr/rppd.sym} 200 -270 0 0 {name=R3 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
N 200 -160 200 -140 {}
C {sg13g2_pr/rppd.sym} 200 -190 0 0 {name=R4 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
N 200 -80 200 -60 {}
C {sg13g2_pr/rppd.sym} 200 -110 0 0 {name=R5 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
N 200 0 200 20 {}
C {sg13g2_pr/rppd.sym} 200 -30 0 0 {name=R6 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
N 200 80 200 100 {}
C {sg13g2_pr/rppd.sym} 200 50 0 0 {name=R7 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
N 200 160 200 180 {}
C {sg13g2_pr/rppd.sym} 200 130 0 0 {name=R8 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
N 200 240 200 260 {}
C {sg13g2_pr/rppd.sym} 200 210 0 0 {name=R9 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
N 200 320 200 340 {}
C {sg13g2_pr/rppd.sym} 200 290 0 0 {name=R10 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
N 200 400 200 420 {}
C {sg13g2_pr/rppd.sym} 200 370 0 0 {name=R11 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {sg13g2_pr/rppd.sym} 200 450 0 0 {name=R12 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
N 400 420 400 400 {}
C {sg13g2_pr/rppd.sym} 400 450 0 0 {name=R13 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
N 400 340 400 320 {}
C {sg13g2_pr/rppd.sym} 400 370 0 0 {name=R14 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
N 400 260 400 240 {}
C {sg13g2_pr/rppd.sym} 400 290 0 0 {name=R15 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
N 400 180 400 160 {}
C {sg13g2_pr/rppd.sym} 400 210 0 0 {name=R16 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
N 400 100 400 80 {}
C {sg13g2_pr/rppd.sym} 400 130 0 0 {name=R17 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
N 400 20 400 0 {}
C {sg13g2_pr/rppd.sym} 400 50 0 0 {name=R18 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
N 400 -60 400 -80 {}
C {sg13g2_pr/rppd.sym} 400 -30 0 0 {name=R19 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
N 400 -140 400 -160 {}
C {sg13g2_pr/rppd.sym} 400 -110 0 0 {name=R20 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
N 400 -220 400 -240 {}
C {sg13g2_pr/rhigh.sym} 400 -190 0 0 {name=RH1 w=0.5e-6 l=8.0e-6 model=rhigh body=vssa spiceprefix=X m=1 b=0}
N 400 -300 400 -320 {}
C {sg13g2_pr/rhigh.sym} 400 -270 0 0 {name=RH2 w=0.5e-6 l=8.0e-6 model=rhigh body=vssa spiceprefix=X m=1 b=0}
N 400 -380 400 -400 {}
C {sg13g2_pr/rhigh.sym} 400 -350 0 0 {name=RH3 w=0.5e-6 l=8.0e-6 model=rhigh body=vssa spiceprefix=X m=1 b=0}
C {sg13g2_pr/rhigh.sym} 400 -430 0 0 {name=RH4 w=0.5e-6 l=8.0e-6 model=rhigh body=vssa spiceprefix=X m=1 b=0}
N 200 480 200 520 {}
N 200 520 400 520 {}
N 400 520 400 480 {}
N 400 -460 400 -560 {}
N 400 -560 620 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MN l=30u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 500 0 1 {name=l4 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 620 300 0 0 {name=l5 sig_type=std_logic lab=ctat}
N 620 -560 620 440 {}
N 620 440 620 470 {}
N 620 530 620 700 {}
N 580 500 540 500 {}
N 540 500 540 440 {}
N 540 440 620 440 {}
N 200 -620 800 -620 {}
N 800 -620 800 -460 {}
C {sg13g2_pr/rppd.sym} 800 -430 0 0 {name=RF w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
N 800 -400 800 -300 {}
N 800 -300 1000 -300 {}
N 1000 -300 1200 -300 {}
N 1200 -300 1300 -300 {}
N 1000 -300 1000 -230 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=C1 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
N 1000 -170 1000 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 100 0 1 {name=MPD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 100 0 0 {name=l6 sig_type=std_logic lab=vssa}
N 1200 70 1200 -300 {}
N 1200 130 1200 700 {}
T {vth_ref: threshold reference, V_GS of MN plus iref across R_A = 2 R of the core} -400 -860 0 0 0.4 0.4 {}
T {en inverter} -160 -360 0 0 0.2 0.2 {}
T {R_A: 20 rppd segments of 1 um x 122.3 um and 4 rhigh of 0.5 um x 8 um,} 240 -800 0 0 0.2 0.2 {}
T {twice the core's resistor in the same mix, so that iref R_A is 2 V_PTAT and its TC cancels} 240 -770 0 0 0.2 0.2 {}
T {MN: W/L 0.08 sets the inversion level that flattens vref at 0.35 V;} 660 420 0 0 0.2 0.2 {}
T {L 30u halves the process spread of a 10u device and keeps V_DS above 7 U_T} 660 450 0 0 0.2 0.2 {}
T {RF: no DC current, so vref equals the top of the chain} 840 -450 0 0 0.2 0.2 {}
T {C1 2.5 pF: a larger one takes less of the comparator's kick but settles too slowly at slow} 1040 -220 0 0 0.2 0.2 {}
T {vref to vssa with en low; narrow, as a 0.5u device leaked enough at ff 85 C} 1260 40 0 0 0.2 0.2 {}
T {to bend vref down by 0.35 mV, and a stack of two left a floating node} 1260 70 0 0 0.2 0.2 {}
