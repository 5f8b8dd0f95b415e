ptat_core brown-out: a 2 us supply dip to 0.5 V with en held high, and a core left at zero current

.include $ROOT/build/netlist/ptat_core.spice
.include $ROOT/build/netlist/vth_ref.spice

* Supply up in 1 us, settled, then down to 0.5 V for 2 us with 1 us edges. en comes from
* its own source, so it stays high through the dip and no power-down resets the core.
vsup vdd 0 pwl(0 0 1u {vdd} 60u {vdd} 61u 0.5 63u 0.5 64u {vdd})
ven endrv 0 pwl(0 0 1u {vdd})
ren endrv en 10k
xdut vdd 0 en ramp bias ref ready ptat_core
xml ramp ramp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xmb bias bias 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xref vdd 0 en ref vref vth_ref

* A second core starts in the state that a dip can leave behind: en high, the mirror off and the
* sense node still charged. The start-up leg must see that the core draws nothing and restart it.
vsup2 vdd2 0 {vdd}
ren2 vdd2 en2 10k
xdead vdd2 0 en2 ramp2 bias2 ref2 ready2 ptat_core
xml2 ramp2 ramp2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xmb2 bias2 bias2 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xref2 vdd2 0 en2 ref2 vref2 vth_ref
.ic v(xdead.pb)={vdd} v(xdead.g)=0 v(xdead.a)=0 v(xdead.vr)=0 v(xdead.sense)={vdd} v(ref2)=0 v(vref2)=0

.control
save v(vdd) v(xdut.vr) v(ready) v(xdead.vr)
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

* CORE LEFT AT ZERO CURRENT
* Timed against the first core's settled V_R. A core that has not started by the end of the run
* reads the whole run, which fails the row as it should.
meas tran vr_dead_end find v(xdead.vr) at=163u
let err_dead = abs(v(xdead.vr)/vr_end - 1)
let dead_us = 163
if abs(vr_dead_end/vr_end - 1) < 0.01
  meas tran t_dead when err_dead=0.01 cross=last
  let dead_us = t_dead*1e6
else
  echo "core left at zero current is not within 1% by the end of the run: vr_dead_end = $&vr_dead_end"
end

let vr_dip_mv = vr_dip*1e3
let vr_end_mv = vr_end*1e3
echo "recover_us = $&recover_us"
echo "dead_us = $&dead_us"
echo "vr_dip_mv = $&vr_dip_mv"
echo "vr_end_mv = $&vr_end_mv"
.endc
.end
