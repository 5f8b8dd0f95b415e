Wiltherm quick conversion on a settled supply

* SEQUENCE
* The supply settles in 1 us, reset is released at 2.25 us and enable rises at 5.25 us. The conversion
* ends about 0.31 ms later (wake of 50 cycles and a window of 250 cycles of the 1 MHz clock).
* At the fast corner a 20 ns step cap let a stack node run away in the reset pulse at 17.1 us
* ('timestep too small') on the schematic oscillator. On the extracted blocks 10 ns went through at
* fast with 10.2 CPU-minutes against 15.0 with 2 ns, for the CI's budget.
.param t_ramp=1u t_reset=2.25u t_stop=350u t_max=10n
.param mode1=1 mode0=0
ven enable_source 0 pwl(0 0 5.25u 0 5.255u {vdd})

.include whole_circuit.spice

.end
