Wiltherm comparator alone: input offset and trip delay on the ramp

* BIAS AND INPUTS
* The core's ibias copy is a bench current here. inn sits at the threshold; inp ramps up at the
* oscillator's slope for the delay, then slowly up and down for the offset.
vdda vdda 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 10k
ibias vdda ibias dc 250n
vth vth_source 0 0.35
rth vth_source inn 10k
cth inn 0 2p
vinp inp_source 0 pwl(0 0.2 20u 0.2 21u 0.45 40u 0.45 41u 0.3 141u 0.4 241u 0.3)
rinp inp_source inp 1k

xdut vdda 0 en ibias inp inn out comparator

* LOAD
* The latch input of osc_ramp is a pair of minimum gates.
xload out_load out vdda 0 sg13g2_inv_1

.csparam vdd_half={vdd / 2}

.control
save v(inp) v(inn) v(out)
tran 2n 241u 0 2n
let half = vdd_half

* DELAY
* inp crosses inn on a 0.25 V/us ramp, close to the oscillator's ramp
meas tran t_cross when v(inp)=v(inn) rise=1 td=20u
meas tran t_trip when v(out)=$&half rise=1 td=20u
let delay_ns = (t_trip - t_cross) * 1e9
echo "delay_ns = $&delay_ns"

* OFFSET
* The mean of the trip points on a slow rise and a slow fall cancels the delay.
meas tran t_up when v(out)=$&half rise=1 td=41u
meas tran t_down when v(out)=$&half fall=1 td=141u
meas tran v_up find v(inp) at=t_up
meas tran v_down find v(inp) at=t_down
meas tran v_ref find v(inn) at=t_up
let offset_mv = ((v_up + v_down) / 2 - v_ref) * 1e3
echo "offset_mv = $&offset_mv"
.endc

.end
