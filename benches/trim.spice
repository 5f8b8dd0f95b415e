Wiltherm oscillator frequency at the trim temperatures and at 27 C, for mismatch samples

.param t_on=2u t_off=1
.csparam vdd_half={vdd / 2}
.include analog_only.spice

.control
* A mismatch sample moves the frequency by about a percent, so three periods from 28 us are
* close enough here.
save v(osc)
let index = 0
foreach celsius -40 27 85
  option temp=$celsius
  tran 10n 41u 0 2n
  let half = vdd_half
  meas tran t_first when v(osc)=$&half rise=1 td=28u
  meas tran t_last when v(osc)=$&half rise=4 td=28u
  let freq_khz = 3 / (t_last - t_first) / 1e3
  echo "point_{$&index}_temp = $celsius"
  echo "point_{$&index}_freq_khz = $&freq_khz"
  let index = index + 1
  destroy all
end
.endc

.end
