Wiltherm oscillator frequency over temperature

.param t_on=2u t_off=1
.csparam vdd_half={vdd / 2}
.include analog_only.spice

.control
* Six points 25 C apart carry the line's smooth bends (the resistor's bow, the delay share and
* the leakage knee at the hot end). The core's loop settles with a time constant of about 3 us,
* so 30 us after enable the period is within 1e-4 of its end value (about 0.03 C), and four
* periods give each frequency.
set celsius_list = ( -40 -15 10 35 60 85 )
save v(osc)
let index = 0
foreach celsius $celsius_list
  option temp=$celsius
  tran 10n 48u 0 2n
  let half = vdd_half
  meas tran t_first when v(osc)=$&half rise=1 td=32u
  meas tran t_last when v(osc)=$&half rise=5 td=32u
  let freq_khz = 4 / (t_last - t_first) / 1e3
  echo "point_{$&index}_temp = $celsius"
  echo "point_{$&index}_freq_khz = $&freq_khz"
  let index = index + 1
  destroy all
end
.endc

.end
