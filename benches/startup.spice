ptat_core start-up: enable on a settled supply, and supply ramps of 1 us and 1 ms

.include $ROOT/build/netlist/ptat_core.spice

* CASE 1: ENABLE ON A SETTLED SUPPLY
vsup1 vdd1 0 {vdd}
ven1 endrv1 0 pulse(0 {vdd} 20u 10n 10n 2m 4m)
ren1 endrv1 en1 10k
xdut1 vdd1 0 en1 ramp1 bias1 ref1 ready1 ptat_core
vmeas1 ramp1 rampload1 0
xml1 rampload1 rampload1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xmb1 bias1 bias1 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xmf1 ref1 ref1 0 0 sg13_lv_nmos w=1u l=20u ng=1 m=1

* CASE 2: SUPPLY RAMP OF 1 US, ENABLE HIGH
vsup2 vdd2 0 pwl(0 0 20u 0 21u {vdd})
ren2 vdd2 en2 10k
xdut2 vdd2 0 en2 ramp2 bias2 ref2 ready2 ptat_core
xml2 ramp2 ramp2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xmb2 bias2 bias2 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xmf2 ref2 ref2 0 0 sg13_lv_nmos w=1u l=20u ng=1 m=1

* CASE 3: SUPPLY RAMP OF 1 MS, ENABLE HIGH
vsup3 vdd3 0 pwl(0 0 20u 0 1.02m {vdd})
ren3 vdd3 en3 10k
xdut3 vdd3 0 en3 ramp3 bias3 ref3 ready3 ptat_core
xml3 ramp3 ramp3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xmb3 bias3 bias3 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xmf3 ref3 ref3 0 0 sg13_lv_nmos w=1u l=20u ng=1 m=1

* Temperature of the run, read back for U_T
btemp tkelvin 0 v=temper+273.15

.control
save v(vdd1) v(xdut1.vr) v(xdut2.vr) v(xdut3.vr) v(xdut1.d2) v(xdut1.x) v(tkelvin) v(en1) v(vdd2) v(vdd3) v(ready1) v(ready3) i(vmeas1)
tran 20n 1.08m 0 200n

* SETTLED VALUES
let tend = 1.078m
meas tran vr1_end find v(xdut1.vr) at=$&tend
meas tran vr2_end find v(xdut2.vr) at=$&tend
meas tran vr3_end find v(xdut3.vr) at=$&tend
meas tran iramp_end find i(vmeas1) at=$&tend
meas tran d2_end find v(xdut1.d2) at=$&tend
meas tran x_end find v(xdut1.x) at=$&tend
meas tran tk find v(tkelvin) at=$&tend
meas tran ready_end find v(ready3) at=$&tend

* START TIMES
meas tran vdd_level find v(vdd1) at=1u
let vdd_half = vdd_level/2
meas tran t1_start when v(en1)=$&vdd_half rise=1
meas tran t2_start when v(vdd2)=1.08 rise=1
meas tran t3_start when v(vdd3)=1.08 rise=1

* LAST EXIT FROM THE 1% BAND
let err1 = abs(v(xdut1.vr)/vr1_end - 1)
let err2 = abs(v(xdut2.vr)/vr2_end - 1)
let err3 = abs(v(xdut3.vr)/vr3_end - 1)
meas tran t1_settle when err1=0.01 cross=last
meas tran t2_settle when err2=0.01 cross=last
meas tran t3_settle when err3=0.01 cross=last

let case1_us = (t1_settle - t1_start)*1e6
let case2_us = (t2_settle - t2_start)*1e6
let case3_us = (t3_settle - t3_start)*1e6
* A case whose current already sits in its band when the supply passes
* 1.08 V settled at its start, so its time is zero.
if case1_us < 0
  let case1_us = 0
end
if case2_us < 0
  let case2_us = 0
end
if case3_us < 0
  let case3_us = 0
end
let worst = case1_us
if case2_us > worst
  let worst = case2_us
end
if case3_us > worst
  let worst = case3_us
end

let ut = 8.617333e-5*tk
let vds2_ut = (d2_end - x_end)/ut
let vr_ratio = vr1_end/(ut*ln(21))
let i0_na = iramp_end*0.5e9
echo "case1_us = $&case1_us"
echo "case2_us = $&case2_us"
echo "case3_us = $&case3_us"
echo "settle_us = $&worst"
echo "vds2_ut = $&vds2_ut"
echo "vr_ratio = $&vr_ratio"
echo "i0_na = $&i0_na"
echo "ready_v = $&ready_end"
.endc
.end
