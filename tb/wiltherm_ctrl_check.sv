// Self-checking Icarus bench for wiltherm_ctrl.

`timescale 1ns / 1ps

module wiltherm_ctrl_check;

    logic        clk = 1'b0;
    logic        rst_n;         // starts unknown so that reset sees an edge
    logic        enable = 1'b0;
    logic [1:0]  mode = 2'b10;
    logic        osc = 1'b0;
    logic        ready = 1'b0;
    logic        analog_en;
    logic [15:0] code;
    logic        valid;
    logic        timeout;

    wiltherm_ctrl dut (.*);

    // STIMULUS
    real osc_half_ns = 1000.0;     // 500 kHz
    bit  osc_running = 1'b0;
    bit  ready_follows = 1'b1;
    int  failures = 0;
    int  edges;
    real t_close;

    always #500 clk = ~clk;

    always begin
        #(osc_half_ns);
        if (osc_running)
            osc = ~osc;
    end

    // ready comes about 5 us after analog_en, as from the core's start-up sense
    always @(analog_en) begin
        if (analog_en && ready_follows)
            #5000 ready = analog_en;
        else
            ready = 1'b0;
    end

    always @(posedge osc)
        if (dut.window)
            edges++;

    always @(negedge dut.window)
        t_close = $realtime;

    always @(posedge clk)
        if (rst_n && failures < 20 && ^{analog_en, code, valid, timeout} === 1'bx) begin
            $display("FAIL unknown output at %0t: %b", $time, {analog_en, code, valid, timeout});
            failures++;
        end

    // CHECKS
    task automatic expect_true(input bit condition, input string what);
        if (!condition) begin
            $display("FAIL %s", what);
            failures++;
        end
    endtask

    task automatic convert(input string name, input bit expect_timeout,
                           input int expect_window);
        real t_start;
        int  saturated;
        edges = 0;
        t_start = $realtime;
        enable = 1'b1;
        wait (valid);
        #1;
        saturated = edges > 16'hffff ? 16'hffff : edges;
        $display("%-20s code %5d  edges %6d  timeout %b  enable to valid %8.2f us",
                 name, code, edges, timeout, ($realtime - t_start) / 1000.0);
        expect_true(timeout == expect_timeout, {name, ": timeout"});
        expect_true(!analog_en, {name, ": analog_en low with valid"});
        if (expect_timeout)
            expect_true(code == 0, {name, ": code 0 on timeout"});
        else begin
            expect_true(code + 1 >= saturated && code <= saturated + 1, {name, ": code against edges"});
            expect_true((t_close - t_start) / 1000.0 > expect_window, {name, ": window length"});
            expect_true($realtime - t_close < 20_000.0, {name, ": handover within 20 cycles"});
        end
        #20_000 enable = 1'b0;
        #4_000;
        expect_true(!valid && !timeout, {name, ": valid falls with enable"});
        #6_000;
    endtask

    // SEQUENCE
    initial begin
        // reset with osc held, outputs must be known throughout
        #1 rst_n = 1'b0;
        #100;
        expect_true(^{analog_en, code, valid, timeout} !== 1'bx, "outputs known in reset");
        enable = 1'b1;
        #10_300 rst_n = 1'b1;
        osc_running = 1'b1;

        // enable already high at reset release starts one conversion
        edges = 0;
        wait (valid);
        #1 expect_true(!timeout && code >= edges - 1 && code <= edges + 1, "start from reset release");
        $display("%-20s code %5d  edges %6d", "start from reset", code, edges);
        #20_000;
        expect_true(valid, "valid holds while enable is high");
        enable = 1'b0;
        #10_000;

        convert("quick 500 kHz", 1'b0, 250);

        mode = 2'b11;
        convert("mode 11 as quick", 1'b0, 250);

        // good conversion, then one with the oscillator stopped
        mode = 2'b10;
        convert("quick before stop", 1'b0, 250);
        osc_running = 1'b0;
        convert("osc held", 1'b1, 0);

        // oscillator stops inside the window, next conversion must still count
        osc_running = 1'b1;
        fork
            convert("osc stops in window", 1'b1, 0);
            begin
                #150_000 osc_running = 1'b0;
            end
        join
        osc_running = 1'b1;
        convert("quick after stop", 1'b0, 250);

        ready_follows = 1'b0;
        convert("ready never", 1'b1, 0);
        ready_follows = 1'b1;

        // slowest oscillator, -40 C at the slow corner
        osc_half_ns = 1612.9;
        mode = 2'b00;
        convert("fast 310 kHz", 1'b0, 2000);

        // count saturates instead of wrapping
        osc_half_ns = 50.0;
        mode = 2'b01;
        convert("slow 10 MHz", 1'b0, 10000);
        expect_true(code == 16'hffff, "count saturates");

        if (failures == 0)
            $display("PASS");
        else
            $fatal(1, "%0d failures", failures);
        $finish;
    end

endmodule
