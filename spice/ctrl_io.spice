.subckt wiltherm_digital vddd vssd clk rst_n enable mode0 mode1 osc ready analog_en
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15
+ valid timeout window

* INPUT BUFFERS
xbuf_clk clk_b clk vddd vssd sg13g2_buf_1
xbuf_osc osc_b osc vddd vssd sg13g2_buf_1
xbuf_ready ready_b ready vddd vssd sg13g2_buf_1
cload_clk clk_b vssd 5f
cload_osc osc_b vssd 5f
cload_ready ready_b vssd 5f

* ANALOG TO DIGITAL
* Both thresholds sit at mid-supply, so a slow edge never hands an x to the
* asynchronous reset or to a clock.
aadc [%vd(clk_b vssd) %vd(rst_n vssd) %vd(enable vssd) %vd(mode1 vssd) %vd(mode0 vssd)
+ %vd(osc_b vssd) %vd(ready_b vssd)]
+ [d_clk d_rst_n d_enable d_mode1 d_mode0 d_osc d_ready] ctrl_adc
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* CONTROLLER
acosim [d_clk d_rst_n d_enable d_mode1 d_mode0 d_osc d_ready]
+ [d_analog_en d_code15 d_code14 d_code13 d_code12 d_code11 d_code10 d_code9 d_code8
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_timeout d_window]
+ ctrl_cosim
.model ctrl_cosim d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/wiltherm_ctrl_cosim.vvp"]

* DIGITAL TO ANALOG
adac [d_analog_en d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7
+ d_code8 d_code9 d_code10 d_code11 d_code12 d_code13 d_code14 d_code15 d_valid d_timeout d_window]
+ [en_pre code0 code1 code2 code3 code4 code5 code6 code7
+ code8 code9 code10 code11 code12 code13 code14 code15 valid timeout window] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-3
+ t_rise=100p t_fall=100p

* OUTPUT BUFFER
xbuf_en analog_en en_pre vddd vssd sg13g2_buf_1

.ends wiltherm_digital
