Wiltherm oscillator frequency at both ends of the supply range

.param t_on=2u t_off=1
.include analog_only.spice

.control
* Three periods from 28 us. The two supplies see nearly the same settling error, which cancels
* in the difference.
save v(osc)
let index = 0
foreach celsius -40 27 85
  foreach supply 1.08 1.32
    * reset takes the temperature back to the deck's, so it is set after it
    alterparam vdd=$supply
    reset
    option temp=$celsius
    tran 10n 41u 0 2n
    let half = $supply / 2
    meas tran t_first when v(osc)=$&half rise=1 td=28u
    meas tran t_last when v(osc)=$&half rise=4 td=28u
    let freq_khz = 3 / (t_last - t_first) / 1e3
    echo "point_{$&index}_temp = $celsius"
    echo "point_{$&index}_vdd = $supply"
    echo "point_{$&index}_freq_khz = $&freq_khz"
    let index = index + 1
    destroy all
  end
end
.endc

.end
