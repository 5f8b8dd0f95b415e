Wiltherm supply current, converting and then powered down

.param t_on=5u t_off=70u
.csparam vdd_half={vdd / 2}
.include analog_only.spice

.control
save i(vdda) v(osc)
tran 10n 170u 0 10n
let half = vdd_half

* ACTIVE
* Averaged over ten whole oscillator periods from 30 us after enable, when the core has settled
meas tran t_first when v(osc)=$&half rise=1 td=35u
meas tran t_last when v(osc)=$&half rise=11 td=35u
meas tran active_avg avg i(vdda) from=t_first to=t_last
let active_ua = -active_avg * 1e6
echo "active_ua = $&active_ua"

* POWER-DOWN
* Read 80 to 100 us after enable falls, long enough for a floating node to drift into conduction
meas tran powerdown_avg avg i(vdda) from=150u to=170u
let powerdown_na = -powerdown_avg * 1e9
echo "powerdown_na = $&powerdown_na"
.endc

.end
