Wiltherm fast-mode conversion on a settled supply

* SEQUENCE
* The supply settles in 1 us, reset is released at 2.25 us and enable rises at 5.25 us. The conversion
* ends about 2.07 ms later (wake of 50 cycles and a window of 2000 cycles of the 1 MHz clock).
* The code is a count and trtol=1 shortens the steps at every edge, so a 20 ns cap serves; 2 ns
* made the run about 1.6 times slower.
.param t_ramp=1u t_reset=2.25u t_stop=2.12m t_max=20n
.param mode1=0 mode0=0
ven enable_source 0 pwl(0 0 5.25u 0 5.255u {vdd})

.include whole_circuit.spice

.end
