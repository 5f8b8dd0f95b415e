.subckt pair d g s b
X0 d g s b sg13_lv_nmos ad=2p pd=10u as=3p w=8u l=2u
.ends
