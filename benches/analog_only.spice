* Analog blocks alone, driven and loaded as the controller would

.include $ROOT/spice/wiltherm_analog.spice
.include $ROOT/spice/relax_osc.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* ENABLE
* A kit buffer drives en, as the controller's output buffer does.
ven enable_source 0 pwl(0 0 {t_on} 0 {t_on + 2n} {vdd} {t_off} {vdd} {t_off + 2n} 0)
renable enable_source enable 10k
xbuf_en en enable vddd 0 sg13g2_buf_1

* THRESHOLD
vth vth_source 0 0.35
rth vth_source vth 10k
cth vth 0 2p

* ANALOG BLOCKS
xanalog vdda 0 en vth vref osc ready wiltherm_analog

* LOADS
xbuf_osc osc_load osc vddd 0 sg13g2_buf_1
xbuf_ready ready_load ready vddd 0 sg13g2_buf_1
