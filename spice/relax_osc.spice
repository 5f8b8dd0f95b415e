* relax_osc: comparator and ramp of the relaxation oscillator

.subckt relax_osc vdda vssa en ibias iramp vth osc
xcomparator vdda vssa en ibias ramp vth cmp comparator
xramp vdda vssa en iramp ramp cmp osc osc_ramp
.ends relax_osc
