* Whole circuit: analog blocks, controller and the system around them

.include $ROOT/spice/wiltherm_analog.spice
.include $ROOT/spice/relax_osc.spice
.include $ROOT/spice/ctrl_io.spice

* Backward Euler with the XSPICE bridges overruns ngspice 45's state vectors (design notes,
* Simulation stops), so these decks set their rule themselves, whatever the configuration gives.
* The trapezoidal rule takes a fifth fewer Newton passes than second-order gear here, and KLU
* factors the matrix in a third of Sparse's time. With both the fast-mode conversion at tt ends in
* about 72 CPU-minutes on a machine where under gear and Sparse it had not ended at its 100-minute
* time-out (design notes, CI time). With reltol=1e-3 each of these decks stopped.
.options method=trap klu

* SUPPLIES
* Analog and digital supplies are kept apart so that the analog current can be read alone.
vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vddd vddd 0 pwl(0 0 {t_ramp} {vdd})

* SYSTEM CLOCK
* 1 MHz through the source resistance of a clock buffer, 2 ns edges
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_source clk 2k

* RESET AND ENABLE
* The deck that includes this file gives t_ramp, t_reset, t_stop, the step cap t_max and the source
* ven on enable_source.
* Their edges sit a quarter period away from the clock's. Two breakpoints meant to coincide
* differ by rounding, and with 2 ns steps ngspice could not step between them at 0.9 ms.
vrst rst_source 0 pwl(0 0 {t_reset} 0 {t_reset + 5n} {vdd})
rrst rst_source rst_n 10k
renable enable_source enable 10k
vmode1 mode1_source 0 {mode1 * vdd}
rmode1 mode1_source mode1 10k
vmode0 mode0_source 0 {mode0 * vdd}
rmode0 mode0_source mode0 10k

* THRESHOLD
* 0.35 V through 10 kOhm, decoupled as a reference pin would be
vth vth_source 0 0.35
rth vth_source vth 10k
cth vth 0 2p

* ANALOG BLOCKS AND CONTROLLER
xanalog vdda 0 en vth vref osc ready wiltherm_analog
xdigital vddd 0 clk rst_n enable mode0 mode1 osc ready en
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15
+ valid timeout window wiltherm_digital

.csparam vdd_half={vdd / 2}
.csparam t_stop={t_stop}
.csparam t_max={t_max}

.control
set wr_singlescale
set wr_vecnames
save v(osc) v(window) v(valid) v(timeout) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)

tran 10n $&t_stop 0 $&t_max

* CODE
let half = vdd_half
let code = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half) + 8 * (v(code3) gt half) + 16 * (v(code4) gt half) + 32 * (v(code5) gt half) + 64 * (v(code6) gt half) + 128 * (v(code7) gt half) + 256 * (v(code8) gt half) + 512 * (v(code9) gt half) + 1024 * (v(code10) gt half) + 2048 * (v(code11) gt half) + 4096 * (v(code12) gt half) + 8192 * (v(code13) gt half) + 16384 * (v(code14) gt half) + 32768 * (v(code15) gt half)
wrdata conv.txt v(osc) v(window) v(valid) v(timeout) code
.endc
