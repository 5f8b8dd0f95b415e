Wiltherm relaxation oscillator: frequency, reset and t_off share over temperature

.include $ROOT/spice/wiltherm_analog.spice
.include $ROOT/spice/relax_osc.spice

.param t_on=1u
.csparam vdd_half={vdd / 2}

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* ENABLE
* 200 Ohm stands for a strong kit buffer.
ven enable_source 0 pwl(0 0 {t_on} 0 {t_on + 2n} {vdd})
renable enable_source en 200

* THRESHOLD
vth vth_source 0 0.35
rth vth_source vth 10k

* ANALOG BLOCKS
xanalog vdda 0 en vth osc ready wiltherm_analog

* LOADS
xbuf_osc osc_load osc vddd 0 sg13g2_buf_1
xbuf_ready ready_load ready vddd 0 sg13g2_buf_1

.control
save v(osc) v(vth) v(xanalog.xosc.ramp) v(xanalog.xosc.xramp.q)
let half = vdd_half
let toff = vector(3)
let tcharge = vector(3)
let period_27 = vector(1)
let index = 0

* The 27 C run gives the frequency over 6 periods, the other two temperatures over 4, from 29 us
* after enable, when the core has settled to 1e-4.
foreach celsius 27 -40 85
  set temp = $celsius
  if $celsius = 27
    let periods = 6
  else
    let periods = 4
  end

  * Steps are capped at 2 ns so that every reset pulse is resolved.
  let tstop = 30u + (periods + 2) * 3.2u
  tran 10n $&tstop 0 2n

  * PERIOD
  meas tran t_first when v(osc)=$&half rise=1 td=30u
  let last = periods + 1
  meas tran t_last when v(osc)=$&half rise=$&last td=30u
  let period = (t_last - t_first) / periods

  * ONE RESET
  * t_off runs from the ramp crossing vth to the release of the switch.
  meas tran t_cross when v(xanalog.xosc.ramp)=v(vth) rise=1 td=t_last
  meas tran t_set when v(osc)=$&half rise=1 td=t_cross
  meas tran t_release when v(osc)=$&half fall=1 td=t_cross
  meas tran t_latch when v(xanalog.xosc.xramp.q)=$&half fall=1 td=t_cross
  let t_left = t_latch - 1n
  meas tran ramp_left find v(xanalog.xosc.ramp) at=t_left
  meas tran t_low when v(xanalog.xosc.ramp)=0.1 rise=1 td=t_release
  meas tran t_high when v(xanalog.xosc.ramp)=0.3 rise=1 td=t_release

  let toff[index] = t_release - t_cross
  let tcharge[index] = period - toff[index]
  let share = 100 * toff[index] / period
  let left_mv = 1e3 * abs(ramp_left)
  let reset_ns = 1e9 * (t_release - t_set)
  let trip_ns = 1e9 * (t_set - t_cross)
  let slope = 0.2 / (t_high - t_low) / 1e6
  let freq = 1 / period / 1e3
  if $celsius = 27
    echo "freq_khz = $&freq"
    echo "toff_share_27 = $&share"
    echo "ramp_left_mv_27 = $&left_mv"
    echo "reset_ns_27 = $&reset_ns"
    echo "trip_ns_27 = $&trip_ns"
    echo "ramp_slope_v_per_us_27 = $&slope"
    let period_27[0] = period
  end
  if $celsius = -40
    echo "freq_khz_m40 = $&freq"
    echo "toff_share_m40 = $&share"
    echo "ramp_left_mv_m40 = $&left_mv"
    echo "reset_ns_m40 = $&reset_ns"
    echo "ramp_slope_v_per_us_m40 = $&slope"
  end
  if $celsius = 85
    echo "freq_khz_85 = $&freq"
    echo "toff_share_85 = $&share"
    echo "ramp_left_mv_85 = $&left_mv"
    echo "reset_ns_85 = $&reset_ns"
    echo "ramp_slope_v_per_us_85 = $&slope"
  end
  let index = index + 1
end

* NON-TRACKING PART
* t_off is fitted as k t_charge + b over the three temperatures. t_charge
* is C_node V_TH / I_RAMP, so k t_charge is the part that scales as 1/T and
* the offset b is the part that does not, given as a share of the 27 C period.
let mean_charge = mean(tcharge)
let mean_toff = mean(toff)
let spread = tcharge - mean_charge
let k = mean(spread * (toff - mean_toff)) / mean(spread * spread)
let b = mean_toff - k * mean_charge
let fixed_share = 100 * b / period_27
echo "toff_fixed_share_27 = $&fixed_share"
.endc

.end
