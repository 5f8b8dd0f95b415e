Wiltherm model: oscillator period at one of the core's currents, driven from the bench

.include header.spice
.include cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/relax_osc.spice

* POINT
* Supply, temperature, currents, the core's output capacitance, the stop time and the step cap, from
* benches/model.py
.include model_osc_point.spice
.csparam half={supply / 2}

* SUPPLIES
vdda vdda 0 {supply}
ven enable_source 0 {supply}
renable enable_source en 200

* THRESHOLD
vth vth_source 0 0.35
rth vth_source vth 10k

* CURRENTS
* Bench sources stand in for the core's iramp and ibias. cout is the core's own output capacitance on
* iramp, whose charge comes back into the ramp at each release.
iramp_source vdda iramp {ramp}
cout iramp 0 {capacitance}
ibias_source vdda ibias {bias}

* OSCILLATOR
xosc vdda 0 en ibias iramp vth osc relax_osc
xbuf_osc osc_load osc vdda 0 sg13g2_buf_1

* Ramp just released and latch cleared for the operating point, as in the linearity bench
.ic v(xosc.ramp)=0 v(xosc.xramp.q)=0

.control
save v(osc)
option temp = $&celsius

* With bench currents the first edge already ends a steady period, so the period is taken from the
* first edge to the second. A run with check = 1 goes on to a third edge to show that.
tran 10n $&tstop 0 $&step_cap
meas tran t_first when v(osc)=$&half rise=1
meas tran t_second when v(osc)=$&half rise=2
let period_ns = 1e9 * (t_second - t_first)
print period_ns
if check
  meas tran t_third when v(osc)=$&half rise=3
  let drift_ppm = 1e6 * ((t_third - t_second) / (t_second - t_first) - 1)
  print drift_ppm
end
.endc

.end
