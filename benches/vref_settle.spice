Wiltherm threshold reference settling after enable, with the core

.include $ROOT/build/netlist/ptat_core.spice
.include $ROOT/build/netlist/vth_ref.spice

.csparam vdd_half={vdd / 2}

* SUPPLY AND ENABLE
* en rises at 20 us on a settled supply, through 10 kOhm as in the start-up bench
vsup vdda 0 {vdd}
ven enable_source 0 pwl(0 0 20u 0 20.01u {vdd})
renable enable_source en 10k

* CORE AND REFERENCE
xcore vdda 0 en iramp ibias iref ready ptat_core
vramp iramp 0 0.175
xmb ibias ibias 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xref vdda 0 en iref vref vth_ref
xready ready_load ready vdda 0 sg13g2_buf_1

.control
save v(vref) v(ready)
tran 20n 200u 0 200n

* SETTLED VALUE
* The core settles within 16 us and vref's time constant is about 3 us, so 180 us after enable
* vref has settled to far below a ppm
meas tran vref_end find v(vref) at=199u
meas tran t_ready when v(ready)=$&vdd_half rise=1
let t_check = t_ready + 40u
meas tran vref_check find v(vref) at=$&t_check
let error = abs(v(vref) / vref_end - 1)
meas tran t_settle when error=5e-4 cross=last

let ready_us = (t_ready - 20u) * 1e6
let settle_error_pct = 100 * abs(vref_check / vref_end - 1)
let settle_after_ready_us = (t_settle - t_ready) * 1e6
let vref_end_mv = 1e3 * vref_end
echo "ready_us = $&ready_us"
echo "settle_error_pct = $&settle_error_pct"
echo "settle_after_ready_us = $&settle_after_ready_us"
echo "vref_end_mv = $&vref_end_mv"
.endc

.end
