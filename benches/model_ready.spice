Wiltherm model: PTAT core from enable to ready on a settled supply

.include header.spice
.include cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.csparam vdd_half={vdd / 2}

* SUPPLY AND ENABLE
* en rises at 2 us through 10 kOhm, as in the startup bench
vsup vdda 0 {vdd}
ven enable_source 0 pulse(0 {vdd} 2u 10n 10n 1 2)
renable enable_source en 10k

* CORE
xcore vdda 0 en iramp ibias iref ready ptat_core
xref vdda 0 en iref vref vth_ref

* LOADS
vramp iramp 0 0.175
xcomparator vdda 0 en ibias ramp_level vth_level cmp comparator
vramp_level ramp_level 0 0.175
vth_level vth_level 0 0.35
xbuf_ready ready_load ready vdda 0 sg13g2_buf_1

.control
save v(en) v(ready) i(vramp)
tran 20n 40u 0 200n
let half = vdd_half
meas tran ready_before find v(ready) at=1.9u
meas tran t_enable when v(en)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
meas tran iramp_end find i(vramp) at=40u
let ready_us = 1e6 * (t_ready - t_enable)
let ready_low_v = ready_before
let iramp_end_na = 1e9 * iramp_end
print ready_us ready_low_v iramp_end_na
.endc

.end
