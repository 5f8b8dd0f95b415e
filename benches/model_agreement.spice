Wiltherm model: whole oscillator with its core at the corner, against the model

.include header.spice
.include cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/wiltherm_analog.spice
.include $ROOT/spice/relax_osc.spice
.include model_agreement_stop.spice

.csparam vdd_half={vdd / 2}

* SUPPLY AND ENABLE
* High from the operating point on. 200 Ohm stands for a strong kit buffer, as in the osc bench.
vdda vdda 0 {vdd}
ven enable_source 0 {vdd}
renable enable_source en 200

* THRESHOLD
vth vth_source 0 0.35
rth vth_source vth 10k

* ANALOG BLOCKS
xanalog vdda 0 en vth vref osc ready wiltherm_analog

* LOADS
xbuf_osc osc_load osc vdda 0 sg13g2_buf_1
xbuf_ready ready_load ready vdda 0 sg13g2_buf_1

* Ramp just released and latch cleared for the operating point, as in the osc bench
.ic v(xanalog.xosc.ramp)=0 v(xanalog.xosc.xramp.q)=0

.control
save v(osc) v(xanalog.xcore.vr)
let half = vdd_half

* From the operating point the period settles from 1.9e-3 off with a time constant of about 2.8 us
* (linearity bench), so 10 us leaves about 5e-5 of it, far inside the 2 % that this run is held to
tran 10n $&tstop 0 $&step_cap

* PERIOD
meas tran t_first when v(osc)=$&half rise=1 td=$&settle
meas tran t_middle when v(osc)=$&half rise=2 td=$&settle
meas tran t_last when v(osc)=$&half rise=3 td=$&settle
let transistor_period_ns = 1e9 * (t_last - t_first) / 2
let transistor_drift_ppm = 1e6 * ((t_last - t_middle) / (t_middle - t_first) - 1)

* SETTLED START
meas tran vr_start find v(xanalog.xcore.vr) at=0
meas tran vr_mean avg v(xanalog.xcore.vr) from=t_first to=t_last
let transistor_vr_start_mv = 1e3 * vr_start
let transistor_vr_mean_mv = 1e3 * vr_mean
print transistor_period_ns transistor_drift_ppm transistor_vr_start_mv transistor_vr_mean_mv
.endc

.end
