// Single-vector top of wiltherm_ctrl for ngspice d_cosim.

`timescale 1ns / 1ns

module wiltherm_ctrl_cosim (
    input  logic [6:0]  d_in,   // clk rst_n enable mode1 mode0 osc ready
    output logic [19:0] d_out   // analog_en code15..code0 valid timeout window
);

    // d_cosim maps the first bit of each SPICE list to the vector MSB
    logic        analog_en;
    logic [15:0] code;
    logic        valid;
    logic        timeout;

    wiltherm_ctrl ctrl (
        .clk       (d_in[6]),
        .rst_n     (d_in[5]),
        .enable    (d_in[4]),
        .mode      (d_in[3:2]),
        .osc       (d_in[1]),
        .ready     (d_in[0]),
        .analog_en (analog_en),
        .code      (code),
        .valid     (valid),
        .timeout   (timeout)
    );

    assign d_out = {analog_en, code, valid, timeout, ctrl.window};

endmodule
