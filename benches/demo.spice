Wiltherm demonstration: one quick conversion on a settled supply

* SEQUENCE
* The supply settles in 1 us, reset is released at 2 us and enable rises at 5 us. The conversion
* ends about 0.31 ms later (wake of 50 cycles and a window of 250 cycles of the 1 MHz clock).
.param t_ramp=1u t_reset=2u
.param mode1=1 mode0=0
.csparam vdd_half={vdd / 2}
ven enable_source 0 pwl(0 0 5u 0 5.005u {vdd})

.include whole_circuit.spice

.control
* XSPICE lowers trtol to 1 for the whole circuit; 7, the default, keeps the step control of the
* transistor benches.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(osc) v(window) v(valid) v(timeout) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)
* Steps are capped at 15 ns. With caps of 25, 20, 10, 5 or 2 ns, or xtrtol of 5, this run stopped
* with 'timestep too small' (see the design notes); 15 ns went through.
tran 10n 350u 0 15n
let half = vdd_half
let code = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half) + 8 * (v(code3) gt half) + 16 * (v(code4) gt half) + 32 * (v(code5) gt half) + 64 * (v(code6) gt half) + 128 * (v(code7) gt half) + 256 * (v(code8) gt half) + 512 * (v(code9) gt half) + 1024 * (v(code10) gt half) + 2048 * (v(code11) gt half) + 4096 * (v(code12) gt half) + 8192 * (v(code13) gt half) + 16384 * (v(code14) gt half) + 32768 * (v(code15) gt half)
wrdata conv.txt v(osc) v(window) v(valid) v(timeout) code
.endc

.end
