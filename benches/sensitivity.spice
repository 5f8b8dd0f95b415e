Wiltherm oscillator frequency at both ends of the supply range

.param t_on=2u t_off=1
.include analog_only.spice

* Ramp just released and latch cleared for the operating point, as in the linearity bench
.ic v(xanalog.xosc.ramp)=0 v(xanalog.xosc.xramp.q)=0

.control
* Enable high from the operating point on, and two periods from 14 us as in the linearity bench
let settle = 14u
let periods = 2
let middle = periods / 2 + 1
let last = periods + 1
let period_kelvin = 1.2 * 300.15 / 330k
save v(osc) v(xanalog.xcore.vr)
let index = 0
foreach celsius -40 27 85
  foreach supply 1.08 1.32
    * reset takes the temperature and the enable source back to the deck's, so both are set after it
    alterparam vdd=$supply
    reset
    option temp=$celsius
    alter @ven[pwl] = [ 0 $supply 1 $supply ]
    let tstop = settle + (periods + 1) * period_kelvin / ($celsius + 273.15)
    tran 10n $&tstop 0 10n

    let half = $supply / 2
    meas tran t_first when v(osc)=$&half rise=1 td=$&settle
    meas tran t_middle when v(osc)=$&half rise=$&middle td=$&settle
    meas tran t_last when v(osc)=$&half rise=$&last td=$&settle
    meas tran vr_start find v(xanalog.xcore.vr) at=0
    meas tran vr_mean avg v(xanalog.xcore.vr) from=t_first to=t_last
    let period = (t_last - t_first) / periods
    let period_kelvin = 1.2 * period * ($celsius + 273.15)

    let point_{$&index}_temp = $celsius
    let point_{$&index}_vdd = $supply
    let point_{$&index}_freq_khz = 1 / period / 1e3
    let point_{$&index}_drift_ppm = 1e6 * ((t_middle - t_first) / (t_last - t_middle) - 1)
    let point_{$&index}_vr_start_mv = 1e3 * vr_start
    let point_{$&index}_vr_mean_mv = 1e3 * vr_mean
    print point_{$&index}_temp point_{$&index}_vdd point_{$&index}_freq_khz point_{$&index}_drift_ppm
    print point_{$&index}_vr_start_mv point_{$&index}_vr_mean_mv
    let index = index + 1
    destroy all
  end
end
.endc

.end
