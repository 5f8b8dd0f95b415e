Wiltherm demonstration: one quick conversion on a settled supply at the corner

* SEQUENCE
* The supply settles in 1 us, reset is released at 2 us and enable rises at 5 us. The ramp
* parameter is kept at 0 so that whole_circuit.spice reads the settled sequence.
.param ramp=0
.param t_ramp={ramp > 0.5 ? 1m : 1u}
.param t_reset={ramp > 0.5 ? 1m * 1.08 / vdd : 2u}
.param t_enable={ramp > 0.5 ? 1n : 5u}
.param t_enable_edge={ramp > 0.5 ? 1m : 5n}
.csparam vdd_half={vdd / 2}
.param mode1=1 mode0=0

.include whole_circuit.spice

.control
set wr_singlescale
set wr_vecnames
save v(osc) v(window) v(valid) v(timeout) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)

* SETTLED SUPPLY
tran 10n 350u 0 2n
let last = length(time) - 1
let half = vdd_half
let code = 0
let code = code + (v(code0)[last] gt half) * 1
let code = code + (v(code1)[last] gt half) * 2
let code = code + (v(code2)[last] gt half) * 4
let code = code + (v(code3)[last] gt half) * 8
let code = code + (v(code4)[last] gt half) * 16
let code = code + (v(code5)[last] gt half) * 32
let code = code + (v(code6)[last] gt half) * 64
let code = code + (v(code7)[last] gt half) * 128
let code = code + (v(code8)[last] gt half) * 256
let code = code + (v(code9)[last] gt half) * 512
let code = code + (v(code10)[last] gt half) * 1024
let code = code + (v(code11)[last] gt half) * 2048
let code = code + (v(code12)[last] gt half) * 4096
let code = code + (v(code13)[last] gt half) * 8192
let code = code + (v(code14)[last] gt half) * 16384
let code = code + (v(code15)[last] gt half) * 32768
let valid = v(valid)[last] gt half
let timeout = v(timeout)[last] gt half
echo "settled_code = $&code"
echo "settled_valid = $&valid"
echo "settled_timeout = $&timeout"
wrdata settled.txt v(osc) v(window)

.endc

.end
