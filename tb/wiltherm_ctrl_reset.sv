// Reset test of wiltherm_ctrl: every output known from reset through the first conversion.

`timescale 1ns / 1ps

module wiltherm_ctrl_reset;

    localparam real READY_US = 14.1;           // slowest start-up, as in the controller's bench
    localparam real OSC_KHZ  = 528.6;          // tt, 27 C
    localparam real JITTER   = 0.02;
    localparam int  SEED     = 2;

    `include "wiltherm_ctrl_dut.svh"

    // CORE
    // ready keeps the level that a run sets until analog_en next moves, then follows the core
    bit ready_follows = 1'b0;
    int power_ups = 0;
    int seed = SEED;

    task automatic start_core(input int power_up);
        #(READY_US * 1000.0);
        if (power_up == power_ups)
            ready = 1'b1;
    endtask

    always @(analog_en) begin
        power_ups++;
        if (ready_follows) begin
            ready = 1'b0;
            if (analog_en === 1'b1)
                fork
                    start_core(power_ups);
                join_none
        end
    end

    // OSCILLATOR
    bit osc_running = 1'b0;

    always begin
        wait (osc_running);
        #(5.0e5 / OSC_KHZ * (1.0 + JITTER * $dist_uniform(seed, -1000, 1000) / 1000.0));
        if (osc_running)
            osc = ~osc;
    end

    // UNKNOWN OUTPUTS
    bit armed = 1'b0;                          // from 1 ns after the first reset
    int samples = 0;
    int unknown_outputs = 0;
    int unended = 0;

    task automatic sample();
        int unknown;
        unknown = $countbits({analog_en, code, valid, timeout}, 1'bx, 1'bz);
        samples++;
        if (unknown != 0) begin
            if (unknown_outputs == 0)
                $display("first unknown output at %0.3f us: analog_en %b code %b valid %b timeout %b",
                         $realtime / 1000.0, analog_en, code, valid, timeout);
            unknown_outputs += unknown;
        end
    endtask

    always @(posedge clk or negedge clk or analog_en or code or valid or timeout)
        if (armed)
            sample();

    initial begin
        #1_000_000_000;
        $fatal(1, "the reset test did not finish in 1 s");
    end

    // RUNS
    function automatic string osc_name(input int state);
        return state == 0 ? "held low" : state == 1 ? "held high" : "running";
    endfunction

    task automatic await_valid(input string name);
        bit seen = 1'b0;
        fork
            begin
                wait (valid === 1'b1);
                seen = 1'b1;
            end
            #11_000_000;
        join_any
        disable fork;
        if (!seen) begin
            unended++;
            $display("FAIL %s: no valid after reset", name);
        end
        #5_000;
        $display("%-58s code %5d  timeout %b  unknown %0d", name, code, timeout, unknown_outputs);
    endtask

    // Reset is asserted and released at times unrelated to clk, with the inputs already at the
    // run's levels
    task automatic pulse_reset();
        #($dist_uniform(seed, 0, 999) + 0.25);
        rst_n = 1'b0;
        #1;
        armed = 1'b1;
        sample();
        #($dist_uniform(seed, 2_000, 3_000) + 0.5);
        sample();
        rst_n = 1'b1;
    endtask

    task automatic reset_from(input int osc_state, input bit ready_level, input bit enable_level,
                              input logic [1:0] mode_level);
        string name;
        name = $sformatf("osc %s, ready %b, enable %b, mode %b", osc_name(osc_state), ready_level,
                         enable_level, mode_level);
        ready_follows = 1'b0;
        osc_running = osc_state == 2;
        if (osc_state < 2)
            osc = osc_state == 1;
        ready = ready_level;
        enable = enable_level;
        mode = mode_level;
        pulse_reset();
        ready_follows = 1'b1;
        if (!enable_level) begin
            #3_000;
            enable = 1'b1;
        end
        await_valid(name);
    endtask

    // A quick conversion with the oscillator running, reset at a point of its sequence
    task automatic reset_during(input int stage);
        string stages [4] = '{"waiting for ready", "in the wake", "in the window", "in the handover"};
        ready_follows = 1'b1;
        osc_running = 1'b1;
        mode = 2'b10;
        enable = 1'b0;
        #10_000;
        enable = 1'b1;
        case (stage)
            0: begin wait (analog_en); #5_000; end
            1: begin wait (ready); #20_000; end
            2: begin wait (dut.window); #100_000; end
            default: begin wait (dut.window); wait (!dut.window); #1_500; end
        endcase
        pulse_reset();
        await_valid({"reset ", stages[stage]});
    endtask

    // SEQUENCE
    initial begin
        for (int osc_state = 0; osc_state < 3; osc_state++)
            for (int ready_level = 0; ready_level < 2; ready_level++)
                for (int enable_level = 0; enable_level < 2; enable_level++)
                    for (int mode_level = 0; mode_level < 4; mode_level++)
                        reset_from(osc_state, ready_level, enable_level, mode_level);

        for (int stage = 0; stage < 4; stage++)
            reset_during(stage);

        $display("samples = %0d", samples);
        $display("unended = %0d", unended);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
