Wiltherm quick conversions: one during a 1 ms supply ramp, one on the settled supply

* SEQUENCE
* The supplies ramp from 0 to vdd in 1 ms. Enable follows the supply from the start, so it is
* already high when the system releases reset at 1.08 V, as it must. That first conversion ends
* about 0.31 ms after the release, by 1.32 ms at the slowest. Enable then falls at 1.4 ms and rises
* again at 1.45 ms for a second conversion on the settled supply, which ends by about 1.77 ms.
* d_cosim runs its Icarus process once, so both conversions share one transient.
.param t_ramp=1m t_reset={1m * 1.08 / vdd}
.param mode1=1 mode0=0
.csparam vdd_half={vdd / 2}
ven enable_source 0 pwl(0 0 1m {vdd} 1.4m {vdd} 1.40001m 0 1.45m 0 1.45001m {vdd})

.include whole_circuit.spice

.control
* XSPICE lowers trtol to 1 for the whole circuit; 7, the default, keeps the step control of the
* transistor benches.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(osc) v(window) v(valid) v(timeout) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)
* Steps are capped at 20 ns, a hundredth of the oscillator period.
tran 10n 1.8m 0 20n
let half = vdd_half
let code = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half) + 8 * (v(code3) gt half) + 16 * (v(code4) gt half) + 32 * (v(code5) gt half) + 64 * (v(code6) gt half) + 128 * (v(code7) gt half) + 256 * (v(code8) gt half) + 512 * (v(code9) gt half) + 1024 * (v(code10) gt half) + 2048 * (v(code11) gt half) + 4096 * (v(code12) gt half) + 8192 * (v(code13) gt half) + 16384 * (v(code14) gt half) + 32768 * (v(code15) gt half)
wrdata conv.txt v(osc) v(window) v(valid) v(timeout) code
.endc

.end
