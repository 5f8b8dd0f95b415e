* wiltherm_analog: PTAT core and relaxation oscillator

.subckt wiltherm_analog vdda vssa en vth osc ready
xcore vdda vssa en iramp ibias ready ptat_core
xosc vdda vssa en ibias iramp vth osc relax_osc
.ends wiltherm_analog
