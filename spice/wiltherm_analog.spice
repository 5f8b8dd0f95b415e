* wiltherm_analog: PTAT core and relaxation oscillator

.subckt wiltherm_analog vdda vssa en vth osc ready
xcore vdda vssa en iramp ibias iref ready ptat_core
xmf iref iref vssa vssa sg13_lv_nmos w=1u l=20u ng=1 m=1
xosc vdda vssa en ibias iramp vth osc relax_osc
.ends wiltherm_analog
