Wiltherm model: noise of the core's ramp current and of the comparator at the corner

.include header.spice
.include cells.spice

* SUPPLY AND ENABLE
vsup vdda 0 {vdd} ac 1
ven enable_source 0 {vdd}
renable enable_source en 10k

* CORE
* iramp into a source at about the ramp's mean voltage, its current read as a voltage across 1 Ohm
xcore vdda 0 en iramp ibias iref ready ptat_core
xref vdda 0 en iref vref vth_ref
vramp iramp 0 0.175
hsense ramp_noise 0 vramp 1

* COMPARATOR
* On the core's ibias, with both inputs at the threshold, so that its first stage sits at the
* balance point that it passes as the ramp crosses
xcomparator vdda 0 en ibias inp vth cmp comparator
vinp inp 0 0.35 ac 1
vth vth 0 0.35

.nodeset v(xcore.g)=0.15 v(xcore.pb)=0.75 v(xcore.a)=0.6 v(xcore.sense)=1 v(xcore.vsw)={vdd}

.control
set wr_singlescale
set wr_vecnames

* DENSITIES
* Each noise analysis leaves its density in the first of its two plots
noise v(ramp_noise) vsup dec 10 1 100meg
setplot noise1
wrdata model_noise_core.dat onoise_spectrum
noise v(xcomparator.n1) vinp dec 10 1 100meg
setplot noise3
wrdata model_noise_comparator.dat onoise_spectrum

* FIRST-STAGE GAIN
ac lin 1 1 1
let comparator_gain = mag(v(xcomparator.n1))
print comparator_gain

* OPERATING POINT
op
let noise_iramp_na = 1e9 * i(vramp)
print noise_iramp_na
.endc

.end
