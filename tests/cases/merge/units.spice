* three unit fingers of one device, one of them drawn the other way round, a series neighbour,
* a longer device on the same nets, a shorted dummy and a capacitor
.subckt pair d g s b
X0 d g s b sg13_lv_nmos ad=2p pd=10u as=3p ps=12u w=8u l=2u pre_layout=0
X1 s g d b sg13_lv_nmos ad=5p pd=20u as=7p ps=30u w=8u l=2u pre_layout=0
X2 d g s b sg13_lv_nmos ad=11p pd=40u as=13p ps=50u w=16u l=2u ng=2 pre_layout=0
X3 s g b b sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=8u l=2u pre_layout=0
X4 d g s b sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=8u l=4u pre_layout=0
X6 b b b b sg13_lv_nmos ad=400p pd=2000u as=400p ps=2000u w=8u l=2u pre_layout=0
X5 d s b rppd l=10u w=1u b=0
C0 d g 1.5f
.ends
