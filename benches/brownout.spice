ptat_core brown-out: a 2 us supply dip to 0.5 V with en held high

.include $ROOT/build/netlist/ptat_core.spice

* Supply up in 1 us, settled, then down to 0.5 V for 2 us with 1 us edges. en comes from
* its own source, so it stays high through the dip and no power-down resets the core.
vsup vdd 0 pwl(0 0 1u {vdd} 60u {vdd} 61u 0.5 63u 0.5 64u {vdd})
ven endrv 0 pwl(0 0 1u {vdd})
ren endrv en 10k
xdut vdd 0 en ramp bias ready ptat_core
xml ramp ramp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xmb bias bias 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

.control
save v(vdd) v(xdut.vr) v(ready)
tran 20n 164u 0 200n

* SETTLED BEFORE AND AFTER
let vr_before = -1
let vr_end = -1
let vr_dip = -1
let t_back = -1
let t_settle = -1
meas tran vr_before find v(xdut.vr) at=59u
meas tran vr_end find v(xdut.vr) at=163u
meas tran vr_dip min v(xdut.vr) from=60u to=64u
meas tran t_back when v(vdd)=1.08 rise=1 td=62u

* A failed measure keeps the value set above, so each one is checked.
if vr_before < 0.03
  echo "core not running before the dip: vr_before = $&vr_before"
  quit 1
end
if t_back < 62u
  echo "supply never came back to 1.08 V"
  quit 1
end
if abs(vr_end/vr_before - 1) > 0.01
  echo "core not back after the dip: vr_before = $&vr_before, vr_end = $&vr_end"
  quit 1
end

* LAST EXIT FROM THE 1% BAND
let err = abs(v(xdut.vr)/vr_end - 1)
meas tran t_settle when err=0.01 cross=last
if t_settle < 62u
  echo "no exit from the 1% band after the dip: t_settle = $&t_settle"
  quit 1
end

let recover_us = (t_settle - t_back)*1e6
if recover_us < 0
  let recover_us = 0
end
let vr_dip_mv = vr_dip*1e3
let vr_end_mv = vr_end*1e3
echo "recover_us = $&recover_us"
echo "vr_dip_mv = $&vr_dip_mv"
echo "vr_end_mv = $&vr_end_mv"
.endc
.end
