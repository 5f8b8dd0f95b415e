Wiltherm oscillator frequency over temperature

.param t_on=2u t_off=1
.csparam vdd_half={vdd / 2}
.include analog_only.spice

.control
set celsius_list = ( -40 -27.5 -15 -2.5 10 22.5 35 47.5 60 72.5 85 )
save v(osc)
let index = 0
foreach celsius $celsius_list
  option temp=$celsius
  tran 10n 56u 0 2n
  let half = vdd_half
  * Ten periods from 18 us after enable, when the core has settled
  meas tran t_first when v(osc)=$&half rise=1 td=20u
  meas tran t_last when v(osc)=$&half rise=11 td=20u
  let freq_khz = 10 / (t_last - t_first) / 1e3
  echo "point_{$&index}_temp = $celsius"
  echo "point_{$&index}_freq_khz = $&freq_khz"
  let index = index + 1
  destroy all
end
.endc

.end
