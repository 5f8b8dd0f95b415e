Wiltherm fast-mode conversion on a settled supply

* SEQUENCE
* The supply settles in 1 us, reset is released at 2.25 us and enable rises at 5.25 us. The conversion
* ends about 2.07 ms later (wake of 50 cycles and a window of 2000 cycles of the 1 MHz clock).
* The step cap is 10 ns. With 2 ns the run on the extracted blocks went past 69 CPU-minutes, over
* the CI's budget, and the quick deck at fast took a third less CPU time at 10 ns. At tt this deck
* stopped with 'timestep too small' at 1.366 ms with 20 ns on the schematic oscillator, and at
* 37.4 us with 2 ns (design notes, Simulation stops).
.param t_ramp=1u t_reset=2.25u t_stop=2.12m t_max=10n
.param mode1=0 mode0=0
ven enable_source 0 pwl(0 0 5.25u 0 5.255u {vdd})

.include whole_circuit.spice

.end
