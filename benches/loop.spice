ptat_core loop gain at its operating point

.include $ROOT/build/netlist/ptat_core.spice
.include $ROOT/build/netlist/vth_ref.spice

vsup vdd 0 {vdd}
ven endrv 0 {vdd}
ren endrv en 10k
xdut vdd 0 en ramp bias ref ready ptat_core
vmeas ramp rampload 0
xml rampload rampload 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xmb bias bias 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xref vdd 0 en ref vref vth_ref
btemp tkelvin 0 v=temper+273.15

* The loop can't be cut inside the cell, so it is measured by Blackman's
* impedance relation at the mirror gate: Z_pb = Z_pb0 / (1 - T), where
* Z_pb0 is taken with node a (the level shift input, which drives the
* common gate) held at AC ground by chold, which leaves the DC point alone.
* This reads about 1 dB above a true cut at the gate of M3.
iinj xdut.pb 0 dc 0 ac 1
chold xdut.a 0 1e-30

.nodeset v(xdut.g)=0.15 v(xdut.pb)=0.75 v(xdut.a)=0.6 v(xdut.sense)=1 v(xdut.vsw)={vdd}

.control
save all
op
let i0_na = i(vmeas)*0.5e9
let corner_temp = v(tkelvin) - 273.15
set corner_temp = "$&corner_temp"
echo "i0_na = $&i0_na"
if i0_na < 100
  echo "core at zero current after the operating point"
  quit 1
end

* CLOSED AND HELD
ac dec 20 1 1g
let zclosed = v(xdut.pb)
alter chold 1
ac dec 20 1 1g
let zheld = v(xdut.pb)
let loopgain = 1 - zheld/ac1.zclosed
let gain_mag_db = db(loopgain)
let gain_db = vecmax(gain_mag_db)
let gain_dc = real(loopgain[0])
echo "gain_db = $&gain_db"
echo "gain_dc = $&gain_dc"
alter chold 1e-30

* M2 HEADROOM AT BOTH ENDS OF TEMPERATURE
option temp = -40
op
let ut = 8.617333e-5*v(tkelvin)
let vds2_ut_m40 = (v(xdut.d2) - v(xdut.x))/ut
let vr_ratio_m40 = v(xdut.vr)/(ut*ln(21))
let i0_na_m40 = i(vmeas)*0.5e9
echo "i0_na_m40 = $&i0_na_m40"
echo "vds2_ut_m40 = $&vds2_ut_m40"
echo "vr_ratio_m40 = $&vr_ratio_m40"

option temp = 85
op
let ut = 8.617333e-5*v(tkelvin)
let vds2_ut_85 = (v(xdut.d2) - v(xdut.x))/ut
let vr_ratio_85 = v(xdut.vr)/(ut*ln(21))
let i0_na_85 = i(vmeas)*0.5e9
echo "i0_na_85 = $&i0_na_85"
echo "vds2_ut_85 = $&vds2_ut_85"
echo "vr_ratio_85 = $&vr_ratio_85"
option temp = $corner_temp

* V_R AGAINST SUPPLY
alter vsup dc=1.08
alter ven dc=1.08
op
let vr_mv_1v08 = v(xdut.vr)*1e3
let i0_na_1v08 = i(vmeas)*0.5e9
echo "i0_na_1v08 = $&i0_na_1v08"
echo "vr_mv_1v08 = $&vr_mv_1v08"
set vr_low = "$&vr_mv_1v08"

alter vsup dc=1.32
alter ven dc=1.32
op
let vr_mv_1v32 = v(xdut.vr)*1e3
let i0_na_1v32 = i(vmeas)*0.5e9
let vr_supply_pct_v = (vr_mv_1v32/$vr_low - 1)*100/0.24
echo "i0_na_1v32 = $&i0_na_1v32"
echo "vr_mv_1v32 = $&vr_mv_1v32"
echo "vr_supply_pct_v = $&vr_supply_pct_v"
.endc
.end
