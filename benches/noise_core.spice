Wiltherm noise: ramp current of the PTAT core into the held ramp node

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
rth vth_source vth 10k

* ANALOG BLOCKS
xcore vdda 0 en iramp ibias ready ptat_core
xcomparator vdda 0 en ibias ramp vth cmp comparator
xramp vdda 0 en iramp ramp cmp osc osc_ramp
xbuf_osc osc_load osc vddd 0 sg13g2_buf_1

* RAMP HELD AT ITS MEAN
* The ramp node sits at half the threshold in the charging state. hsense reads the current into it
* at 1 V/A, so the output noise of .noise is the ramp current's noise in A/rtHz.
vramp ramp 0 0.175 ac 1
hsense sense 0 vramp 1

* Core from its nodeset as in the loop bench, latch cleared so the switch is open
.nodeset v(xcore.g)=0.15 v(xcore.pb)=0.75 v(xcore.a)=0.6 v(xcore.sense)=1 v(xcore.vsw)={vdd} v(xramp.q)=0

.control
op
let iramp_na = i(vramp) * 1e9
let latch_q_v = v(xramp.q)
echo "iramp_na = $&iramp_na"
echo "latch_q_v = $&latch_q_v"

* RAMP NODE CAPACITANCE
ac lin 1 1k 1k
let c_node_pf = -imag(i(vramp)) / (2 * pi * 1k) * 1e12
echo "c_node_pf = $&c_node_pf"

* SPECTRUM
set wr_singlescale
set wr_vecnames
noise v(sense) vramp dec 20 0.1 1g
setplot noise1
wrdata noise_core.dat onoise_spectrum

* SOURCES
* Each device's share once a decade, as power, so that a negative one shows. The densities of
* this second run are in plot noise3.
set sqrnoise
set filetype=ascii
noise v(sense) vramp dec 1 0.1 1g 1
setplot noise3
write noise_core_sources.raw
.endc

.end
