* wiltherm_analog: PTAT core, threshold reference and relaxation oscillator
* The integrator ties vth to vref or drives vth from the system.

.subckt wiltherm_analog vdda vssa en vth vref osc ready
xcore vdda vssa en iramp ibias iref ready ptat_core
xref vdda vssa en iref vref vth_ref
xosc vdda vssa en ibias iramp vth osc relax_osc
.ends wiltherm_analog
