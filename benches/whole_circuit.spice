* Whole circuit: analog blocks, controller and the system around them

.include $ROOT/spice/wiltherm_analog.spice
.include $ROOT/spice/relax_osc.spice
.include $ROOT/spice/ctrl_io.spice

* SUPPLIES
* Analog and digital supplies are kept apart so that the analog current can be read alone.
vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vddd vddd 0 pwl(0 0 {t_ramp} {vdd})

* SYSTEM CLOCK
* 1 MHz through the source resistance of a clock buffer, 2 ns edges
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_source clk 2k

* RESET AND ENABLE
* The deck that includes this file gives t_ramp and t_reset, and the source ven on enable_source.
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
xanalog vdda 0 en vth osc ready wiltherm_analog
xdigital vddd 0 clk rst_n enable mode0 mode1 osc ready en
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15
+ valid timeout window wiltherm_digital
