Wiltherm quick conversion started during a 1 ms supply ramp

* SEQUENCE
* The supplies ramp from 0 to vdd in 1 ms. Enable follows the supply from the start, so it is
* already high when the system releases reset at 1.08 V. The controller waits for ready and 50
* clock cycles, so the window opens near the end of the ramp and closes by about 1.32 ms. The
* post script takes the settled frequency from the oscillator periods 20 us after the ramp ends.
* With a 20 ns step cap this deck went through at tt and fast and stopped at 1.035 ms at slow; with
* 2 ns it stopped at 1.001 ms at tt (design notes, Simulation stops).
.param t_ramp=1m t_reset={1m * 1.08 / vdd + 0.25u} t_stop={t_reset + 0.36m} t_max=20n
.param mode1=1 mode0=0
ven enable_source 0 pwl(0 0 1m {vdd})

.include whole_circuit.spice

.end
