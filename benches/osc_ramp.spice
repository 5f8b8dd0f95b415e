Wiltherm osc_ramp alone: ramp left after the reset

* SUPPLY AND ENABLE
vdda vdda 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 10k

* RAMP CURRENT
* The core's ramp current at 85 C, about 20% above its value at 27 C, as a bench current
iramp vdda iramp dc 600n

* COMPARATOR OUTPUT
* A rising edge each time the ramp is near 0.35 V (2.6 pF charged at 600 nA for about 1.5 us), held
* for 60 ns, about the comparator's delay
vcmp cmp_source 0 pulse(0 {vdd} 1.5u 3n 3n 60n 1.65u)
rcmp cmp_source cmp 10k

xdut vdda 0 en iramp ramp cmp osc osc_ramp

* LOAD
xload osc_load osc vdda 0 sg13g2_buf_1

* Ramp released and latch cleared for the operating point, as in the oscillator benches
.ic v(ramp)=0 v(xdut.q)=0

.csparam vdd_half={vdd / 2}

.control
save v(ramp) v(cmp) v(osc) v(xdut.q)
let half = vdd_half
tran 1n 7u 0 2n

* LAST RESET
* The fourth trip, when the ramp's start has settled
meas tran t_trip when v(cmp)=$&half rise=4
meas tran t_latch when v(xdut.q)=$&half fall=1 td=t_trip
meas tran t_release when v(osc)=$&half fall=1 td=t_trip
let t_left = t_latch - 1n
meas tran ramp_left find v(ramp) at=t_left
let left_mv = 1e3 * abs(ramp_left)
* osc_ramp's own part of t_off, from the comparator's edge to the release of the switch
let toff_ns = 1e9 * (t_release - t_trip)
echo "ramp_left_mv = $&left_mv"
echo "toff_ns = $&toff_ns"
.endc

.end
