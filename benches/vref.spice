Wiltherm threshold reference over temperature and supply

.include $ROOT/build/netlist/ptat_core.spice
.include $ROOT/build/netlist/vth_ref.spice

* SUPPLY AND ENABLE
.param supply={vdd}
vsup vdda 0 {supply}
ven enable_source 0 {supply}
renable enable_source en 10k

* CORE AND REFERENCE
* iramp into a source at about the ramp's mean voltage and ibias into a diode, as in the core's benches
xcore vdda 0 en iramp ibias iref ready ptat_core
vramp iramp 0 0.175
xmb ibias ibias 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xref vdda 0 en iref vref vth_ref

.nodeset v(xcore.g)=0.15 v(xcore.pb)=0.75 v(xcore.a)=0.6 v(xcore.sense)=1 v(xcore.vsw)={supply}

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xref.ctat)
let index = 0
foreach supply 1.08 1.2 1.32
  alterparam supply=$supply
  reset
  op
  let point_{$&index}_supply = $supply
  let point_{$&index}_op_vref_mv = 1e3 * v(vref)
  print point_{$&index}_supply point_{$&index}_op_vref_mv

  * The sweep runs from the hot end at reltol 1e-7, as the model's core sweep does
  option reltol=1e-7
  dc temp 85 -40 -1
  let vref = v(vref)
  let ctat = v(xref.ctat)
  wrdata vref_{$&index}.dat vref ctat
  destroy all
  let index = index + 1
end
.endc

.end
