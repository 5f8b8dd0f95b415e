Wiltherm threshold reference alone at 85 C with the core's lowest copy

.include $ROOT/build/netlist/vth_ref.spice

* SUPPLY AND ENABLE
vsup vdda 0 {vdd}
ven enable_source 0 {vdd}
renable enable_source en 10k

* REFERENCE
* 140.4 nA is the lowest copy that the core gives into iref at 85 C, at slow and 1.08 V (tt 156.3 nA,
* fast 176.2 nA). It was read through a 0 V probe in series with iref in the vref bench's deck at
* 85 C and 1.08, 1.2 and 1.32 V, on the extracted core.
iiref vdda iref 140.4n
xref vdda 0 en iref vref vth_ref

* MN's V_DS over U_T at the run's temperature
bvds vds_ut 0 v = v(xref.ctat) / (8.617333e-5 * (temper + 273.15))

.control
save v(vref) v(xref.ctat) v(vds_ut)
op
let vds_ut = v(vds_ut)
let vref_mv = 1e3 * v(vref)
print vds_ut vref_mv
.endc

.end
