// Signals, instance and 1 MHz clock of wiltherm_ctrl for the controller's testbench and reset test.

    logic        clk = 1'b0;
    logic        rst_n;                        // unknown until the first reset, so that it gives an edge
    logic        enable = 1'b0;
    logic [1:0]  mode = 2'b00;
    logic        osc = 1'b0;
    logic        ready = 1'b0;
    logic        analog_en;
    logic [15:0] code;
    logic        valid;
    logic        timeout;

    wiltherm_ctrl dut (.*);

    always #500 clk = ~clk;
