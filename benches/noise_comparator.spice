Wiltherm noise: comparator at its switching point

.include header.spice
.include cells.spice
.include kit_cells.spice

* SUPPLIES AND ENABLE
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
ven enable_source 0 {vdd}
renable enable_source en 200

* THRESHOLD
vth vth_source 0 0.35
rth vth_source inn 10k

* CORE
* The core biases the comparator through ibias, and its ramp current goes to a source at the
* ramp's mean.
xcore vdda 0 en iramp ibias ready ptat_core
vramp iramp 0 0.175

* COMPARATOR AND LOAD
* The latch input of osc_ramp is a pair of minimum gates.
xcomparator vdda 0 en ibias inp inn out comparator
xload out_load out vdda 0 sg13g2_inv_1

* SWITCHING POINT
* A servo moves inp until out sits at half the supply. It reaches inp through 1 GH with 1 F on
* the far side, so the loop is open above a few uHz and .noise sees the open comparator. vin is
* the input that .noise refers its gain to.
bservo servo 0 v = 0.35 + {vdd / 2} - v(out)
lservo servo held 1e9
chold held 0 1
vin held inp 0 ac 1

.nodeset v(xcore.g)=0.15 v(xcore.pb)=0.75 v(xcore.a)=0.6 v(xcore.sense)=1 v(xcore.vsw)={vdd} v(inp)=0.35 v(out)={vdd / 2}

.control
op
let iramp_na = i(vramp) * 1e9
let comparator_out_v = v(out)
let comparator_offset_mv = (v(inp) - v(inn)) * 1e3
echo "iramp_na = $&iramp_na"
echo "comparator_out_v = $&comparator_out_v"
echo "comparator_offset_mv = $&comparator_offset_mv"

* SPECTRUM
set wr_singlescale
set wr_vecnames
noise v(out) vin dec 20 0.1 1g
setplot noise1
wrdata noise_comparator.dat onoise_spectrum inoise_spectrum

* SOURCES
set sqrnoise
set filetype=ascii
noise v(out) vin dec 1 0.1 1g 1
setplot noise3
write noise_comparator_sources.raw
.endc

.end
