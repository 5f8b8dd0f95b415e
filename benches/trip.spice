Wiltherm trip disturbance: vth tied to vref against vth held by an ideal source at vref's settled value

.include $ROOT/spice/wiltherm_analog.spice
.include $ROOT/spice/relax_osc.spice

.csparam vdd_half={vdd / 2}

* SUPPLIES AND ENABLE
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
ven enable_source 0 {vdd}
renable enable_source en 200

* TIED
vtie vref_tied vth_tied 0
xtied vdda 0 en vth_tied vref_tied osc_tied ready_tied wiltherm_analog

* HELD
* vthsource takes the mean of the second copy's own vref over whole periods of a first run. No
* comparator loads that vref, so it is the settled value in operation, with the core's own ripple.
vthsource vth_held 0 0.35
xheld vdda 0 en vth_held vref_held osc_held ready_held wiltherm_analog

* LOADS
xbuf_tied osc_tied_load osc_tied vddd 0 sg13g2_buf_1
xbuf_held osc_held_load osc_held vddd 0 sg13g2_buf_1
xready_tied ready_tied_load ready_tied vddd 0 sg13g2_buf_1
xready_held ready_held_load ready_held vddd 0 sg13g2_buf_1

* 1 TOhm from every node to ground. Without it the operating point of the two extracted copies at
* slow met a singular matrix at the core's resistor chain and settled V_R 5 % high; 1 TOhm loads no
* node by more than a few pA.
.option rshunt=1e12

* Ramps just released and latches cleared for the operating point, as in the linearity bench
.ic v(xtied.xosc.ramp)=0 v(xtied.xosc.xramp.q)=0 v(xheld.xosc.ramp)=0 v(xheld.xosc.xramp.q)=0

.control
save v(osc_tied) v(osc_held) v(xtied.xcore.vr) v(xheld.xcore.vr) v(vref_held)

* Two periods of each copy from 20 us, the stop time 20% over a period of 330 kHz. These are set
* before the first run, whose plot would otherwise hide them from the second's.
let half = vdd_half
let settle = 20u
let periods = 2
let middle = periods / 2 + 1
let last = periods + 1
let tstop = settle + (periods + 1) * 1.2 / 330k
let first_stop = settle + 2 * 1.2 / 330k

* FIRST RUN
* One period is enough for the mean, which moves by under 3e-5 of itself in the second run
tran 10n $&first_stop 0 10n
meas tran t_first when v(osc_held)=$&half rise=1 td=$&settle
meas tran t_last when v(osc_held)=$&half rise=2 td=$&settle
meas tran settled avg v(vref_held) from=t_first to=t_last
alter vthsource dc = $&settled
let settled_mv = 1e3 * settled
echo "vref_settled_mv = $&settled_mv"
destroy all

* SECOND RUN
tran 10n $&tstop 0 10n
meas tran t_first when v(osc_held)=$&half rise=1 td=$&settle
meas tran t_last when v(osc_held)=$&half rise=$&last td=$&settle
meas tran held_mean avg v(vref_held) from=t_first to=t_last
let held_mean_mv = 1e3 * held_mean
echo "vref_held_mean_mv = $&held_mean_mv"

let index = 0
foreach copy tied held
  meas tran t_first when v(osc_{$copy})=$&half rise=1 td=$&settle
  meas tran t_middle when v(osc_{$copy})=$&half rise=$&middle td=$&settle
  meas tran t_last when v(osc_{$copy})=$&half rise=$&last td=$&settle
  meas tran vr_start find v(x{$copy}.xcore.vr) at=0
  meas tran vr_mean avg v(x{$copy}.xcore.vr) from=t_first to=t_last
  let point_{$&index}_freq_khz = periods / (t_last - t_first) / 1e3
  let point_{$&index}_drift_ppm = 1e6 * ((t_middle - t_first) / (t_last - t_middle) - 1)
  let point_{$&index}_vr_start_mv = 1e3 * vr_start
  let point_{$&index}_vr_mean_mv = 1e3 * vr_mean
  print point_{$&index}_freq_khz point_{$&index}_drift_ppm point_{$&index}_vr_start_mv point_{$&index}_vr_mean_mv
  let index = index + 1
end
.endc

.end
