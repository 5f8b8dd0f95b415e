Wiltherm oscillator frequency over temperature

.param t_on=2u t_off=1
.csparam vdd_half={vdd / 2}
.include $ROOT/benches/analog_only.spice

* The ramp is held just released and the latch cleared for the operating point, so the transient
* starts charging with the core at its settled current. Without them the operating point is the
* oscillator's unstable balance (source stepping), which kicks the core by 5% at the start.
.ic v(xanalog.xosc.ramp)=0 v(xanalog.xosc.xramp.q)=0

.control
* GRID
* Denser at the hot end, where the line bends most. Any order and spacing works, with both ends in.
* At fast this grid read 0.2286 C against 0.2298 C from a 5 C grid with a 1 ns cap (make reference,
* extracted core, second-order gear).
set celsius_list = ( -40 -15 10 35 55 70 85 )

* From the operating point the period settles as the core's ripple builds up, 1.9e-3 off at the
* first period and within 5e-6 after 20 us (time constant 2.8 us, ff and ss alike, extracted core),
* so after 14 us it is within about 3e-5, a drift that is smooth over temperature. Two periods are
* measured from there.
let settle = 14u
let periods = 2
let middle = periods / 2 + 1
let last = periods + 1

save v(osc) v(vth) v(xanalog.xcore.vr) v(xanalog.xosc.ramp) v(xanalog.xosc.xramp.q)
let half = vdd_half
let supply = 2 * vdd_half
alter @ven[pwl] = [ 0 $&supply 1 $&supply ]

* Stop time from the period times kelvin, 20% over the last point's, first from 330 kHz at 27 C
let period_kelvin = 1.2 * 300.15 / 330k
let index = 0
foreach celsius $celsius_list
  option temp=$celsius
  let tstop = settle + (periods + 1) * period_kelvin / ($celsius + 273.15)
  tran 10n $&tstop 0 10n

  * PERIOD
  meas tran t_first when v(osc)=$&half rise=1 td=$&settle
  meas tran t_middle when v(osc)=$&half rise=$&middle td=$&settle
  meas tran t_last when v(osc)=$&half rise=$&last td=$&settle
  let period = (t_last - t_first) / periods
  let period_kelvin = 1.2 * period * ($celsius + 273.15)

  * SETTLED START
  * V_R ripples by 2% over a period, so its mean over the measured periods is compared
  meas tran vr_start find v(xanalog.xcore.vr) at=0
  meas tran vr_mean avg v(xanalog.xcore.vr) from=t_first to=t_last

  * LAST RESET
  * t_off runs from the ramp crossing vth to the release of the switch
  let t_open = t_last - period / 2
  meas tran t_cross when v(xanalog.xosc.ramp)=v(vth) rise=1 td=t_open
  meas tran t_release when v(osc)=$&half fall=1 td=t_cross
  meas tran t_latch when v(xanalog.xosc.xramp.q)=$&half fall=1 td=t_cross
  let t_left = t_latch - 1n
  meas tran ramp_left find v(xanalog.xosc.ramp) at=t_left

  * Printed with print, whose ten digits the post needs
  let point_{$&index}_temp = $celsius
  let point_{$&index}_freq_khz = 1 / period / 1e3
  let point_{$&index}_drift_ppm = 1e6 * ((t_middle - t_first) / (t_last - t_middle) - 1)
  let point_{$&index}_toff_ns = 1e9 * (t_release - t_cross)
  let point_{$&index}_ramp_left_mv = 1e3 * ramp_left
  let point_{$&index}_vr_start_mv = 1e3 * vr_start
  let point_{$&index}_vr_mean_mv = 1e3 * vr_mean
  print point_{$&index}_temp point_{$&index}_freq_khz point_{$&index}_drift_ppm point_{$&index}_toff_ns
  print point_{$&index}_ramp_left_mv point_{$&index}_vr_start_mv point_{$&index}_vr_mean_mv
  let index = index + 1
  destroy all
end
.endc

.end
