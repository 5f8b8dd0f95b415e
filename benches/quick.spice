Wiltherm quick conversion on a settled supply

* SEQUENCE
* The supply settles in 1 us, reset is released at 2.25 us and enable rises at 5.25 us. The conversion
* ends about 0.31 ms later (wake of 50 cycles and a window of 250 cycles of the 1 MHz clock).
* At the fast corner a 20 ns step cap let a stack node run away in the reset pulse at 17.1 us
* ('timestep too small'); 2 ns went through at every corner.
.param t_ramp=1u t_reset=2.25u t_stop=350u t_max=2n
.param mode1=1 mode0=0
ven enable_source 0 pwl(0 0 5.25u 0 5.255u {vdd})

.include whole_circuit.spice

.end
