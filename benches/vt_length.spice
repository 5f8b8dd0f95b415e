vt_length: constant-current threshold of sg13_lv_nmos against gate length

* Threshold taken as V_GS of a diode-connected device at 100 nA x W/L

* DEVICES
xm0p13 d0p13 d0p13 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xm0p25 d0p25 d0p25 0 0 sg13_lv_nmos w=1u l=0.25u ng=1 m=1
xm0p5  d0p5  d0p5  0 0 sg13_lv_nmos w=1u l=0.5u  ng=1 m=1
xm1    d1    d1    0 0 sg13_lv_nmos w=1u l=1u    ng=1 m=1
xm2    d2    d2    0 0 sg13_lv_nmos w=1u l=2u    ng=1 m=1
xm4    d4    d4    0 0 sg13_lv_nmos w=1u l=4u    ng=1 m=1

i0p13 0 d0p13 {100n*1/0.13}
i0p25 0 d0p25 {100n*1/0.25}
i0p5  0 d0p5  {100n*1/0.5}
i1    0 d1    100n
i2    0 d2    50n
i4    0 d4    25n

.control
op
echo "vt_l0p13 = $&v(d0p13)"
echo "vt_l0p25 = $&v(d0p25)"
echo "vt_l0p5 = $&v(d0p5)"
echo "vt_l1 = $&v(d1)"
echo "vt_l2 = $&v(d2)"
echo "vt_l4 = $&v(d4)"
.endc
.end
