v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1800 -1000 -1680 -1000 {}
N -1800 -875 -1770 -875 {}
N -1800 900 -380 900 {}
N -1770 -875 -1740 -875 {}
N -1740 -930 -1740 -875 {}
N -1740 -930 -1720 -930 {}
N -1740 -875 -1740 -820 {}
N -1740 -820 -1720 -820 {}
N -1680 -1000 -1680 -960 {}
N -1680 -1000 -1480 -1000 {}
N -1680 -900 -1680 -875 {}
N -1680 -875 -1680 -850 {}
N -1680 -875 -1620 -875 {}
N -1620 -875 -1600 -875 {}
N -1600 -875 -1560 -875 {}
N -1560 -930 -1560 -875 {}
N -1560 -930 -1520 -930 {}
N -1560 -610 -1500 -610 {}
N -1500 -610 -1380 -610 {}
N -1480 -1000 -1480 -960 {}
N -1480 -1000 -1380 -1000 {}
N -1480 -900 -1480 -860 {}
N -1480 -860 -1300 -860 {}
N -1440 -700 -1440 -640 {}
N -1440 -700 -1430 -700 {}
N -1440 -640 -1440 -560 {}
N -1440 -640 -1320 -640 {}
N -1440 -560 -1420 -560 {}
N -1430 -700 -1420 -700 {}
N -1380 -1000 -1380 -730 {}
N -1380 -1000 -1180 -1000 {}
N -1380 -670 -1380 -610 {}
N -1380 -610 -1380 -590 {}
N -1320 -640 -1180 -640 {}
N -1300 -860 -1000 -860 {}
N -1240 -700 -1240 -610 {}
N -1240 -700 -1230 -700 {}
N -1240 -610 -1240 -560 {}
N -1240 -610 -600 -610 {}
N -1240 -560 -1220 -560 {}
N -1230 -700 -1220 -700 {}
N -1180 -1000 -1180 -730 {}
N -1180 -1000 1200 -1000 {}
N -1180 -670 -1180 -640 {}
N -1180 -640 -1180 -590 {}
N -1180 -640 -740 -640 {}
N -1020 -260 -1020 -200 {}
N -1020 -260 -1000 -260 {}
N -1000 -860 -380 -860 {}
N -1000 -260 -980 -260 {}
N -980 -290 -980 -260 {}
N -980 -260 -980 -230 {}
N -980 -260 -900 -260 {}
N -900 -260 -440 -260 {}
N -760 -440 -760 -410 {}
N -760 -440 -740 -440 {}
N -740 -640 -740 -560 {}
N -740 -560 -740 -480 {}
N -740 -560 -720 -560 {}
N -740 -480 -720 -480 {}
N -740 -440 -720 -440 {}
N -720 -440 -680 -440 {}
N -680 -745 -680 -590 {}
N -680 -745 -550 -745 {}
N -680 -530 -680 -520 {}
N -680 -520 -680 -510 {}
N -680 -520 -650 -520 {}
N -680 -450 -680 -440 {}
N -600 -610 -500 -610 {}
N -550 -745 -420 -745 {}
N -500 -610 -500 -590 {}
N -500 -610 -380 -610 {}
N -440 -560 -440 -480 {}
N -440 -560 -420 -560 {}
N -440 -480 -440 -400 {}
N -440 -480 -420 -480 {}
N -440 -400 -440 -320 {}
N -440 -400 -420 -400 {}
N -440 -320 -440 -260 {}
N -440 -320 -420 -320 {}
N -440 -260 -440 -240 {}
N -440 -240 -440 -160 {}
N -440 -240 -420 -240 {}
N -440 -160 -440 -80 {}
N -440 -160 -420 -160 {}
N -440 -80 -440 0 {}
N -440 -80 -420 -80 {}
N -440 0 -420 0 {}
N -420 -800 -420 -745 {}
N -420 -745 -180 -745 {}
N -380 -860 -380 -830 {}
N -380 -860 -180 -860 {}
N -380 -770 -380 -650 {}
N -380 -650 -380 -610 {}
N -380 -610 -380 -590 {}
N -380 -530 -380 -520 {}
N -380 -520 -380 -510 {}
N -380 -520 -360 -520 {}
N -380 -450 -380 -440 {}
N -380 -440 -380 -430 {}
N -380 -440 -360 -440 {}
N -380 -370 -380 -360 {}
N -380 -360 -380 -350 {}
N -380 -360 -360 -360 {}
N -380 -290 -380 -280 {}
N -380 -280 -380 -270 {}
N -380 -280 -360 -280 {}
N -380 -210 -380 -200 {}
N -380 -200 -380 -190 {}
N -380 -200 -360 -200 {}
N -380 -130 -380 -120 {}
N -380 -120 -380 -110 {}
N -380 -120 -360 -120 {}
N -380 -50 -380 -40 {}
N -380 -40 -380 -30 {}
N -380 -40 -360 -40 {}
N -380 30 -380 900 {}
N -380 900 20 900 {}
N -180 -860 -180 -830 {}
N -180 -860 20 -860 {}
N -180 -770 -180 -745 {}
N -180 -745 -100 -745 {}
N -100 -745 -20 -745 {}
N -20 -800 -20 -745 {}
N -20 -745 20 -745 {}
N -10 -520 20 -520 {}
N -10 -440 20 -440 {}
N -10 -360 20 -360 {}
N -10 -280 20 -280 {}
N -10 -200 20 -200 {}
N -10 -120 20 -120 {}
N -10 -40 20 -40 {}
N -10 40 20 40 {}
N -10 120 20 120 {}
N -10 200 20 200 {}
N -10 280 20 280 {}
N -10 360 20 360 {}
N -10 440 20 440 {}
N -10 520 20 520 {}
N 20 -860 20 -830 {}
N 20 -860 220 -860 {}
N 20 -770 20 -745 {}
N 20 -745 20 -590 {}
N 20 -745 180 -745 {}
N 20 -530 20 -520 {}
N 20 -520 20 -510 {}
N 20 -450 20 -440 {}
N 20 -440 20 -430 {}
N 20 -370 20 -360 {}
N 20 -360 20 -350 {}
N 20 -290 20 -280 {}
N 20 -280 20 -270 {}
N 20 -210 20 -200 {}
N 20 -200 20 -190 {}
N 20 -130 20 -120 {}
N 20 -120 20 -110 {}
N 20 -50 20 -40 {}
N 20 -40 20 -30 {}
N 20 30 20 40 {}
N 20 40 20 50 {}
N 20 110 20 120 {}
N 20 120 20 130 {}
N 20 190 20 200 {}
N 20 200 20 210 {}
N 20 270 20 280 {}
N 20 280 20 290 {}
N 20 350 20 360 {}
N 20 360 20 370 {}
N 20 430 20 440 {}
N 20 440 20 450 {}
N 20 510 20 520 {}
N 20 520 20 530 {}
N 20 590 20 900 {}
N 20 900 220 900 {}
N 60 -560 60 -480 {}
N 60 -560 120 -560 {}
N 60 -400 120 -400 {}
N 120 -560 180 -560 {}
N 120 -400 180 -400 {}
N 180 -800 180 -745 {}
N 180 -745 580 -745 {}
N 180 -610 180 -560 {}
N 180 -610 220 -610 {}
N 180 -560 180 -480 {}
N 180 -400 180 -320 {}
N 180 -320 180 -260 {}
N 180 -260 400 -260 {}
N 220 -860 220 -830 {}
N 220 -860 420 -860 {}
N 220 -770 220 -650 {}
N 220 -650 220 -610 {}
N 220 -610 220 -590 {}
N 220 -610 300 -610 {}
N 220 -530 220 -520 {}
N 220 -520 220 -510 {}
N 220 -520 240 -520 {}
N 220 -450 220 -440 {}
N 220 -440 220 -430 {}
N 220 -440 240 -440 {}
N 220 -370 220 -360 {}
N 220 -360 220 -350 {}
N 220 -360 240 -360 {}
N 220 -290 220 900 {}
N 220 900 460 900 {}
N 300 -610 300 -590 {}
N 300 -590 300 -500 {}
N 300 -500 300 -400 {}
N 300 -500 360 -500 {}
N 300 -400 420 -400 {}
N 380 -800 380 -770 {}
N 380 -770 400 -770 {}
N 400 -770 420 -770 {}
N 400 -260 400 -200 {}
N 400 -260 460 -260 {}
N 400 -200 400 -120 {}
N 400 -200 420 -200 {}
N 400 -120 400 -40 {}
N 400 -120 420 -120 {}
N 400 -40 400 40 {}
N 400 -40 420 -40 {}
N 400 40 420 40 {}
N 420 -860 420 -830 {}
N 420 -860 620 -860 {}
N 420 -770 420 -630 {}
N 420 -630 540 -630 {}
N 460 -370 460 -260 {}
N 460 -260 460 -230 {}
N 460 -260 580 -260 {}
N 460 -170 460 -160 {}
N 460 -160 460 -150 {}
N 460 -160 480 -160 {}
N 460 -90 460 -80 {}
N 460 -80 460 -70 {}
N 460 -80 480 -80 {}
N 460 -10 460 0 {}
N 460 0 460 10 {}
N 460 0 480 0 {}
N 460 70 460 900 {}
N 460 900 1200 900 {}
N 540 -630 720 -630 {}
N 580 -800 580 -745 {}
N 580 -745 780 -745 {}
N 580 -260 580 -230 {}
N 580 -260 640 -260 {}
N 620 -860 620 -830 {}
N 620 -860 820 -860 {}
N 620 -770 620 -520 {}
N 620 -520 1140 -520 {}
N 640 -260 660 -260 {}
N 660 -480 660 -400 {}
N 660 -480 680 -480 {}
N 660 -400 660 -320 {}
N 660 -400 680 -400 {}
N 660 -320 660 -260 {}
N 660 -320 680 -320 {}
N 660 -260 660 -240 {}
N 660 -240 680 -240 {}
N 720 -630 720 -510 {}
N 720 -630 780 -630 {}
N 720 -450 720 -440 {}
N 720 -440 720 -430 {}
N 720 -440 740 -440 {}
N 720 -370 720 -360 {}
N 720 -360 720 -350 {}
N 720 -360 740 -360 {}
N 720 -290 720 -280 {}
N 720 -280 720 -270 {}
N 720 -280 740 -280 {}
N 780 -800 780 -745 {}
N 780 -745 980 -745 {}
N 780 -680 780 -630 {}
N 780 -630 980 -630 {}
N 820 -860 820 -830 {}
N 820 -860 1020 -860 {}
N 820 -770 820 -730 {}
N 820 -730 820 -710 {}
N 820 -730 870 -730 {}
N 820 -650 820 -610 {}
N 820 -610 1020 -610 {}
N 870 -730 920 -730 {}
N 920 -730 1020 -730 {}
N 980 -800 980 -745 {}
N 980 -680 980 -630 {}
N 1020 -860 1020 -830 {}
N 1020 -770 1020 -730 {}
N 1020 -730 1020 -710 {}
N 1020 -650 1020 -610 {}
N 1020 -610 1140 -610 {}
N 1140 -610 1400 -610 {}
N 1140 -520 1400 -520 {}
N 1020 -860 1220 -860 {}
N 1220 -860 1220 -830 {}
N 980 -745 1180 -745 {}
N 1180 -800 1180 -745 {}
N 1220 -770 1220 -640 {}
N 1220 -640 1400 -640 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 -930 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 -820 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -930 0 0 {name=MPEN l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -700 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -560 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -700 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -560 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -560 0 0 {name=MLK1 l=160u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -980 -530 -980 -290 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -200 0 0 {name=MLD l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -560 0 0 {name=MST l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -480 0 0 {name=MST2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 -380 0 0 {name=MSTE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -800 0 0 {name=MPS l=16u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -800 0 0 {name=MPU l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MPB l=16u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=MPA l=16u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=MPC l=64u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=MPI l=16u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -800 0 0 {name=MPR1 l=16u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -800 0 0 {name=MPR2 l=16u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -680 0 0 {name=MCR1 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -680 0 0 {name=MCR2 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -800 0 0 {name=MPF l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -800 0 1 {name=l200 sig_type=std_logic lab=vsw}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -560 0 0 {name=MSC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -560 0 0 {name=MS1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -480 0 0 {name=MS2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -400 0 0 {name=MS3 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -320 0 0 {name=MS4 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -240 0 0 {name=MS5 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -160 0 0 {name=MS6 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -80 0 0 {name=MS7 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MS8 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -560 0 1 {name=MC3T l=2u w=64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -480 0 1 {name=MC3 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -400 0 1 {name=M3 l=2u w=120u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -560 0 0 {name=MC2T l=2u w=64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -480 0 0 {name=MC2 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=M2 l=2u w=120u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -320 0 0 {name=M1 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -470 0 0 {name=MAC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 -320 0 0 {name=R1 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {sg13g2_pr/rppd.sym} 20 -240 0 0 {name=R2 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {sg13g2_pr/rppd.sym} 20 -160 0 0 {name=R3 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {sg13g2_pr/rppd.sym} 20 -80 0 0 {name=R4 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {sg13g2_pr/rppd.sym} 20 0 0 0 {name=R5 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {sg13g2_pr/rppd.sym} 20 80 0 0 {name=R6 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {sg13g2_pr/rppd.sym} 20 160 0 0 {name=R7 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {sg13g2_pr/rppd.sym} 20 240 0 0 {name=R8 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {sg13g2_pr/rppd.sym} 20 320 0 0 {name=R9 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {sg13g2_pr/rppd.sym} 20 400 0 0 {name=R10 w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0}
C {sg13g2_pr/rhigh.sym} 20 480 0 0 {name=RH1 w=0.5e-6 l=8.0e-6 model=rhigh body=vssa spiceprefix=X m=1 b=0}
C {sg13g2_pr/rhigh.sym} 20 560 0 0 {name=RH2 w=0.5e-6 l=8.0e-6 model=rhigh body=vssa spiceprefix=X m=1 b=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -400 0 0 {name=MSF l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -200 0 0 {name=MK1 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -120 0 0 {name=MK2 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -40 0 0 {name=MK3 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 40 0 0 {name=MK4 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -200 0 0 {name=MGC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -480 0 0 {name=MB1 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -400 0 0 {name=MB2 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -320 0 0 {name=MB3 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -240 0 0 {name=MB4 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1680 -930 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1680 -820 0 1 {name=l2 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -1680 -790 0 1 {name=l3 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -1480 -930 0 1 {name=l6 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1380 -700 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1380 -560 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -1380 -530 0 1 {name=l9 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -1180 -700 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1180 -560 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -1180 -530 0 1 {name=l13 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -980 -560 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1020 -560 0 0 {name=l16 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -980 -590 0 1 {name=l26 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -980 -200 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -980 -170 0 1 {name=l28 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -680 -560 0 1 {name=l30 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -680 -480 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -760 -380 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -800 -380 0 0 {name=l33 sig_type=std_logic lab=en}
C {lab_pin.sym} -760 -350 0 1 {name=l34 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -380 -800 0 1 {name=l37 sig_type=std_logic lab=vsw}
C {lab_pin.sym} -180 -800 0 1 {name=l38 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 20 -800 0 1 {name=l39 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 220 -800 0 1 {name=l40 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 420 -800 0 1 {name=l41 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 620 -800 0 1 {name=l42 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 820 -800 0 1 {name=l43 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1020 -800 0 1 {name=l44 sig_type=std_logic lab=vsw}
C {lab_pin.sym} -220 -800 0 0 {name=l45 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 -680 0 1 {name=l48 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1020 -680 0 1 {name=l49 sig_type=std_logic lab=vsw}
C {lab_pin.sym} -500 -560 0 1 {name=l54 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -540 -560 0 0 {name=l55 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -500 -530 0 1 {name=l56 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -380 -560 0 1 {name=l58 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -380 -480 0 1 {name=l59 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -380 -400 0 1 {name=l61 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -380 -320 0 1 {name=l63 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -380 -240 0 1 {name=l65 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -380 -160 0 1 {name=l67 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -380 -80 0 1 {name=l69 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -380 0 0 1 {name=l71 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 -560 0 0 {name=l73 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 -480 0 0 {name=l74 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 -400 0 0 {name=l75 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 220 -560 0 1 {name=l76 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 220 -480 0 1 {name=l77 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 220 -400 0 1 {name=l78 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 220 -320 0 1 {name=l79 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 360 -470 0 1 {name=l86 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 320 -470 0 0 {name=l87 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 360 -440 0 1 {name=l88 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 460 -400 0 1 {name=l101 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 460 -430 0 1 {name=l102 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 460 -200 0 1 {name=l103 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 460 -120 0 1 {name=l104 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 460 -40 0 1 {name=l106 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 460 40 0 1 {name=l108 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 -200 0 1 {name=l110 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 540 -200 0 0 {name=l111 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 580 -170 0 1 {name=l112 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 -480 0 1 {name=l114 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 -400 0 1 {name=l115 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 -320 0 1 {name=l117 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 -240 0 1 {name=l119 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 -210 0 1 {name=l121 sig_type=std_logic lab=vssa}
C {lab_wire.sym} -1600 -875 0 0 {name=l122 sig_type=std_logic lab=en_b}
C {lab_wire.sym} -1000 -860 0 0 {name=l123 sig_type=std_logic lab=vsw}
C {lab_wire.sym} -1430 -700 0 0 {name=l124 sig_type=std_logic lab=startb}
C {lab_wire.sym} -1230 -700 0 0 {name=l125 sig_type=std_logic lab=sense}
C {lab_wire.sym} -1000 -260 0 0 {name=l129 sig_type=std_logic lab=sbias}
C {lab_wire.sym} -740 -440 0 0 {name=l130 sig_type=std_logic lab=st}
C {lab_wire.sym} -550 -745 0 0 {name=l131 sig_type=std_logic lab=pb}
C {lab_wire.sym} -650 -520 0 0 {name=l132 sig_type=std_logic lab=st1}
C {lab_wire.sym} -360 -520 0 0 {name=l133 sig_type=std_logic lab=s1}
C {lab_wire.sym} -360 -440 0 0 {name=l134 sig_type=std_logic lab=s2}
C {lab_wire.sym} -360 -360 0 0 {name=l135 sig_type=std_logic lab=s3}
C {lab_wire.sym} -360 -280 0 0 {name=l136 sig_type=std_logic lab=s4}
C {lab_wire.sym} -360 -200 0 0 {name=l137 sig_type=std_logic lab=s5}
C {lab_wire.sym} -360 -120 0 0 {name=l138 sig_type=std_logic lab=s6}
C {lab_wire.sym} -360 -40 0 0 {name=l139 sig_type=std_logic lab=s7}
C {lab_wire.sym} -10 -520 0 0 {name=l140 sig_type=std_logic lab=c3}
C {lab_wire.sym} -10 -440 0 0 {name=l141 sig_type=std_logic lab=d3}
C {lab_wire.sym} -10 -360 0 0 {name=l142 sig_type=std_logic lab=vr}
C {lab_wire.sym} -10 -280 0 0 {name=l143 sig_type=std_logic lab=r1}
C {lab_wire.sym} -10 -200 0 0 {name=l144 sig_type=std_logic lab=r2}
C {lab_wire.sym} -10 -120 0 0 {name=l145 sig_type=std_logic lab=r3}
C {lab_wire.sym} -10 -40 0 0 {name=l146 sig_type=std_logic lab=r4}
C {lab_wire.sym} -10 40 0 0 {name=l147 sig_type=std_logic lab=r5}
C {lab_wire.sym} -10 120 0 0 {name=l148 sig_type=std_logic lab=r6}
C {lab_wire.sym} -10 200 0 0 {name=l149 sig_type=std_logic lab=r7}
C {lab_wire.sym} -10 280 0 0 {name=l150 sig_type=std_logic lab=r8}
C {lab_wire.sym} -10 360 0 0 {name=l151 sig_type=std_logic lab=r9}
C {lab_wire.sym} -10 440 0 0 {name=l152 sig_type=std_logic lab=r10}
C {lab_wire.sym} -10 520 0 0 {name=l153 sig_type=std_logic lab=r11}
C {lab_wire.sym} 120 -560 0 0 {name=l154 sig_type=std_logic lab=a}
C {lab_wire.sym} 120 -400 0 0 {name=l155 sig_type=std_logic lab=g}
C {lab_wire.sym} 240 -520 0 0 {name=l156 sig_type=std_logic lab=c2}
C {lab_wire.sym} 240 -440 0 0 {name=l157 sig_type=std_logic lab=d2}
C {lab_wire.sym} 240 -360 0 0 {name=l158 sig_type=std_logic lab=x}
C {lab_wire.sym} 400 -770 0 0 {name=l159 sig_type=std_logic lab=pc}
C {lab_wire.sym} 480 -160 0 0 {name=l160 sig_type=std_logic lab=k1}
C {lab_wire.sym} 480 -80 0 0 {name=l161 sig_type=std_logic lab=k2}
C {lab_wire.sym} 480 0 0 0 {name=l162 sig_type=std_logic lab=k3}
C {lab_wire.sym} 740 -440 0 0 {name=l163 sig_type=std_logic lab=b1}
C {lab_wire.sym} 740 -360 0 0 {name=l164 sig_type=std_logic lab=b2}
C {lab_wire.sym} 740 -280 0 0 {name=l165 sig_type=std_logic lab=b3}
C {lab_wire.sym} 870 -730 0 0 {name=l166 sig_type=std_logic lab=ir}
C {ipin.sym} -1800 -875 0 0 {name=p1 lab=en}
C {opin.sym} -1560 -610 0 1 {name=p2 lab=ready}
C {opin.sym} 1400 -610 0 0 {name=p3 lab=iramp}
C {opin.sym} 1400 -520 0 0 {name=p4 lab=ibias}
C {opin.sym} 1400 -640 0 0 {name=p7 lab=iref}
C {iopin.sym} -1800 -1000 0 0 {name=p5 lab=vdda}
C {iopin.sym} -1800 900 0 0 {name=p6 lab=vssa}
T {en inverter} -1660 -960 0 0 0.2 0.2 {}
T {supply cut, L 0.5u for low leakage hot} -1460 -990 0 0 0.2 0.2 {}
T {ready driver} -1460 -760 0 0 0.2 0.2 {}
T {sense inverter} -1260 -760 0 0 0.2 0.2 {}
T {leaker, 19 to 67 nA over corners: one
160u device, no inner node; a stack of four
40u devices left its inner nodes floating,
and the model's channel charge took them
to -13.8 V when en switched} -1260 -500 0 0 0.2 0.2 {}
T {unit diode} -1120 -170 0 0 0.2 0.2 {}
T {start-up, pulls pb} -660 -580 0 0 0.2 0.2 {}
T {stacked: one 0.13u device leaked 0.7 nA from pb at ff 85 C} -660 -500 0 0 0.2 0.2 {}
T {leg off with en low} -840 -330 0 0 0.2 0.2 {}
T {1:4 sense copy} -360 -840 0 0 0.2 0.2 {}
T {unit, 16 um long: longer units cut the supply sensitivity but slow the loop} 40 -840 0 0 0.2 0.2 {}
T {unit} 240 -840 0 0 0.2 0.2 {}
T {ibias, 1 unit} 640 -840 0 0 0.2 0.2 {}
T {iramp, 2 units} 840 -840 0 0 0.2 0.2 {}
T {holds the mirror off, L 2u: at 0.13u it leaked 1 nA into pb at ff 85 C} -240 -890 0 0 0.2 0.2 {}
T {The mirror's well is on vsw, so that MPEN cuts its leakage in power-down.} -240 -920 0 0 0.2 0.2 {}
T {sets MPR1 and MPR2 at 0.17 V of V_SD at ss -40 C} 440 -890 0 0 0.2 0.2 {}
T {iramp cascode, saturated to 0.66 V at slow} 840 -700 0 0 0.2 0.2 {}
T {iref, half unit: a whole one slows the dead-core restart} 1240 -890 0 0 0.2 0.2 {}
T {no cascode: iref's rise with the supply lifts vref} 1240 -720 0 0 0.2 0.2 {}
T {and takes 0.3 %/V off the frequency at slow, -40 C} 1240 -700 0 0 0.2 0.2 {}
T {sense to vssa} -580 -520 0 0 0.2 0.2 {}
T {pull-down, 8 units in series, 3 to 13 nA} -300 -560 0 0 0.2 0.2 {}
T {keeps d3 still as pb follows the supply} -260 -600 0 0 0.2 0.2 {}
T {matched to MC2} -160 -500 0 0 0.2 0.2 {}
T {matched to M2} -160 -420 0 0 0.2 0.2 {}
T {self-cascode top, W/L 32 times MC2} 280 -570 0 0 0.2 0.2 {}
T {V_GS above 4 U_T, so D2 = D3} 380 -560 0 0 0.2 0.2 {}
T {20 units of M1} 480 -330 0 0 0.2 0.2 {}
T {unit 6 um / 2 um, its density sets the bend} 280 -290 0 0 0.2 0.2 {}
T {a to vssa} 380 -480 0 0 0.2 0.2 {}
T {rppd segments, 1 um x 122.3 um} 60 -300 0 0 0.2 0.2 {}
T {rhigh 12% of R, least worst-corner bow} 60 460 0 0 0.2 0.2 {}
T {level shift, long for V_GS} 480 -440 0 0 0.2 0.2 {}
T {follower sink, 4 units in series} 540 -210 0 0 0.2 0.2 {}
T {g to vssa} 560 -150 0 0 0.2 0.2 {}
T {bias sink, I_0/4, sets pc with MPC} 820 -470 0 0 0.2 0.2 {}
T {ptat_core: self-biased PTAT core, composite pair M1, M2, M3 over R} -1800 -1100 0 0 0.4 0.4 {}
