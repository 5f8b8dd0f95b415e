Wiltherm relaxation oscillator: frequency and reset at 27 C

.include $ROOT/spice/wiltherm_analog.spice
.include $ROOT/spice/relax_osc.spice

.csparam vdd_half={vdd / 2}

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* ENABLE
* High from the operating point on; 200 Ohm stands for a strong kit buffer.
ven enable_source 0 {vdd}
renable enable_source en 200

* THRESHOLD
vth vth_source 0 0.35
rth vth_source vth 10k

* ANALOG BLOCKS
xanalog vdda 0 en vth vref osc ready wiltherm_analog

* LOADS
xbuf_osc osc_load osc vddd 0 sg13g2_buf_1
xbuf_ready ready_load ready vddd 0 sg13g2_buf_1

* Ramp just released and latch cleared for the operating point, as in the linearity bench
.ic v(xanalog.xosc.ramp)=0 v(xanalog.xosc.xramp.q)=0

.control
save v(osc) v(vth) v(xanalog.xcore.vr) v(xanalog.xosc.ramp) v(xanalog.xosc.xramp.q)
let half = vdd_half

* Four periods from 20 us, when the period has settled to 5e-6 (linearity bench). The stop time
* allows 20% over a period of 330 kHz.
let settle = 20u
let periods = 4
let middle = periods / 2 + 1
let last = periods + 1
let tstop = settle + (periods + 1) * 1.2 / 330k
tran 10n $&tstop 0 10n

* PERIOD
meas tran t_first when v(osc)=$&half rise=1 td=$&settle
meas tran t_middle when v(osc)=$&half rise=$&middle td=$&settle
meas tran t_last when v(osc)=$&half rise=$&last td=$&settle
let period = (t_last - t_first) / periods

* SETTLED START
* The post (benches/osc.py) fails the run unless V_R is up at the start and equal to its mean over
* the measured periods, and the two halves of those periods agree, as in the linearity bench
meas tran vr_start find v(xanalog.xcore.vr) at=0
meas tran vr_mean avg v(xanalog.xcore.vr) from=t_first to=t_last

* LAST RESET
* t_off runs from the ramp crossing vth to the release of the switch
let t_open = t_last - period / 2
meas tran t_cross when v(xanalog.xosc.ramp)=v(vth) rise=1 td=t_open
meas tran t_set when v(osc)=$&half rise=1 td=t_cross
meas tran t_release when v(osc)=$&half fall=1 td=t_cross
meas tran t_latch when v(xanalog.xosc.xramp.q)=$&half fall=1 td=t_cross
let t_left = t_latch - 1n
meas tran ramp_left find v(xanalog.xosc.ramp) at=t_left
meas tran t_low when v(xanalog.xosc.ramp)=0.1 rise=1 td=t_first
meas tran t_high when v(xanalog.xosc.ramp)=0.3 rise=1 td=t_first

* The point, printed with print, whose ten digits the post needs; the post prints freq_khz
let point_0_freq_khz = 1 / period / 1e3
let point_0_drift_ppm = 1e6 * ((t_middle - t_first) / (t_last - t_middle) - 1)
let point_0_vr_start_mv = 1e3 * vr_start
let point_0_vr_mean_mv = 1e3 * vr_mean
print point_0_freq_khz point_0_drift_ppm point_0_vr_start_mv point_0_vr_mean_mv

* RESET FIGURES
let share = 100 * (t_release - t_cross) / period
let left_mv = 1e3 * abs(ramp_left)
let reset_ns = 1e9 * (t_release - t_set)
let trip_ns = 1e9 * (t_set - t_cross)
let slope = 0.2 / (t_high - t_low) / 1e6
echo "toff_share_27 = $&share"
echo "ramp_left_mv_27 = $&left_mv"
echo "reset_ns_27 = $&reset_ns"
echo "trip_ns_27 = $&trip_ns"
echo "ramp_slope_v_per_us_27 = $&slope"
.endc

.end
