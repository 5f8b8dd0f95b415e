Wiltherm model: PTAT core currents and the threshold reference over temperature at three supplies

.include header.spice
.include cells.spice

* SWEEP
* Direction and Newton iteration limit of the temperature sweep, from benches/model.py
.include model_core_sweep.spice

* SUPPLY AND ENABLE
.param supply=1.2
vsup vdda 0 {supply}
ven enable_source 0 {supply}
renable enable_source en 10k

* CORE
xcore vdda 0 en iramp ibias iref ready ptat_core
xref vdda 0 en iref vref vth_ref

* LOADS
* iramp flows into a source held at about the ramp's mean voltage. ibias flows into the
* comparator's own bias diode, with the comparator's inputs held apart.
vramp iramp 0 0.175 ac 1
vbias ibias bias_load 0
xcomparator vdda 0 en bias_load ramp_level vth_level cmp comparator
vramp_level ramp_level 0 0.175
vth_level vth_level 0 0.35

.nodeset v(xcore.g)=0.15 v(xcore.pb)=0.75 v(xcore.a)=0.6 v(xcore.sense)=1 v(xcore.vsw)={supply}

.control
set wr_singlescale
set wr_vecnames
save i(vramp) i(vbias) v(vref)
let index = 0
foreach supply 1.08 1.2 1.32
  alterparam supply=$supply
  reset

  * OUTPUT CAPACITANCE ON IRAMP
  * Taken at the run's temperature from the imaginary part of the admittance at 100 kHz
  op
  let point_{$&index}_supply = $supply
  let point_{$&index}_op_iramp_na = 1e9 * i(vramp)
  print point_{$&index}_supply point_{$&index}_op_iramp_na
  ac lin 1 100k 100k
  let point_{$&index}_cout_ff = -1e15 * imag(i(vramp)) / (2 * pi * 100k)
  print point_{$&index}_cout_ff

  * CURRENTS OVER TEMPERATURE
  * A DC sweep goes on from the point before, and with the bench options' reltol of 1e-4 a current
  * came out up to 9e-5 apart in sweeps of 1 and 0.25 C, which is 0.03 C at 85 C. A point that does
  * not converge in itl2 iterations falls back to gmin and source stepping, which start from the
  * diverged iterate and often end in the transient fallback, so the bench reruns such a deck with
  * another direction and limit. reset restores the options.
  option reltol=1e-7 itl2=$&sweep_iterations
  dc temp $&sweep_start $&sweep_stop $&sweep_step
  let iramp = i(vramp)
  let ibias = i(vbias)
  let vref = v(vref)
  wrdata model_core_{$&index}.dat iramp ibias vref
  destroy all
  let index = index + 1
end
.endc

.end
