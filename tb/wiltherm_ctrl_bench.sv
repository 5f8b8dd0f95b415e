// Self-checking testbench of wiltherm_ctrl with the sensor's start-up and oscillator timing.

`timescale 1ns / 1ps

module wiltherm_ctrl_bench;

    // SENSOR TIMING
    // Transistor figures until the model gives them, from the CI run of 3ee6120 (extracted core,
    // comparator and osc_ramp as schematic). The startup bench's time from enable to 1% of I_0 is
    // taken as the delay from analog_en to ready. The frequencies at 27 C are the osc bench's, the
    // others the linearity bench's.
    localparam real READY_EARLY_US  = 12.5;    // fast corner
    localparam real READY_LATE_US   = 14.1;    // slow corner
    localparam real TT_KHZ          = 528.6;   // 27 C
    localparam real SLOW_CORNER_KHZ = 432.3;   // 27 C
    localparam real FAST_CORNER_KHZ = 659.1;   // 27 C
    localparam real TT_COLD_KHZ     = 413.3;   // -40 C
    localparam real TT_HOT_KHZ      = 629.1;   // 85 C
    localparam real LOWEST_KHZ      = 336.9;   // slow corner, -40 C
    localparam real HIGHEST_KHZ     = 781.6;   // fast corner, 85 C

    localparam real JITTER          = 0.02;    // peak, share of each half period
    localparam int  SEED            = 1;

    // EXPECTED BEHAVIOUR
    localparam int  WAKE_CYCLES     = 50;
    localparam int  TIMEOUT_CYCLES  = 64;
    localparam int  HANDOVER_CYCLES = 20;      // budget at the slowest oscillator
    localparam real FAST_LIMIT_US   = 2100.0;  // enable to valid, the specification's
    localparam real SLOW_LIMIT_US   = 10100.0;
    localparam real QUICK_LIMIT_US  = 400.0;   // a bound of our own, as the specification sets none

    `include "wiltherm_ctrl_dut.svh"

    // CORE
    real ready_us = -1.0;                      // below zero: drawn from the start-up range
    bit  core_dead = 1'b0;
    bit  core_on = 1'b0;
    int  power_ups = 0;
    int  seed = SEED;

    task automatic start_core(input int power_up);
        real delay_us;
        if (ready_us >= 0.0)
            delay_us = ready_us;
        else
            delay_us = READY_EARLY_US + (READY_LATE_US - READY_EARLY_US) * $dist_uniform(seed, 0, 1000) / 1000.0;
        #(delay_us * 1000.0);
        if (power_up == power_ups) begin
            core_on = 1'b1;
            ready = 1'b1;
        end
    endtask

    always @(analog_en) begin
        power_ups++;
        core_on = 1'b0;
        ready = 1'b0;
        if (analog_en === 1'b1 && !core_dead)
            fork
                start_core(power_ups);
            join_none
    end

    // OSCILLATOR
    // It runs while the core does, from the core's start, so its phase is unrelated to clk.
    real osc_khz = TT_KHZ;
    bit  osc_held = 1'b0;

    function automatic real half_period_ns();
        return 5.0e5 / osc_khz * (1.0 + JITTER * $dist_uniform(seed, -1000, 1000) / 1000.0);
    endfunction

    always begin
        wait (core_on && !osc_held);
        #(half_period_ns());
        if (core_on && !osc_held)
            osc = ~osc;
    end

    task automatic hold_osc(input logic level);
        osc_held = 1'b1;
        osc = level;
    endtask

    // MONITORS
    int      edges;                            // osc rising edges while the window is open
    int      analog_en_rises;
    int      windows;
    int      valid_falls;
    int      unknown_events = 0;
    bit      reset_seen = 1'b0;
    realtime t_start, t_analog_en, t_ready, t_open, t_close, t_valid;

    always @(posedge osc)
        if (dut.window)
            edges++;

    always @(posedge analog_en) begin
        analog_en_rises++;
        t_analog_en = $realtime;
    end

    always @(posedge ready)
        t_ready = $realtime;

    always @(posedge dut.window) begin
        windows++;
        t_open = $realtime;
    end

    always @(negedge dut.window)
        t_close = $realtime;

    always @(posedge valid)
        t_valid = $realtime;

    always @(negedge valid)
        valid_falls++;

    always @(negedge rst_n)
        reset_seen = 1'b1;

    always @(posedge clk or analog_en or code or valid or timeout)
        if (reset_seen && $countbits({analog_en, code, valid, timeout}, 1'bx, 1'bz) != 0)
            unknown_events++;

    initial begin
        #100_000_000;
        $fatal(1, "the bench did not finish in 100 ms");
    end

    // CHECKS
    string case_name;
    int    cases = 0;
    int    checks = 0;
    int    failures = 0;
    int    case_failures;
    int    case_unknown;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            case_failures++;
            $display("FAIL %s: %s (at %0.3f us)", case_name, what, $realtime / 1000.0);
        end
    endtask

    function automatic bit between(input real value_ns, input real low_us, input real high_us);
        return value_ns >= low_us * 1000.0 && value_ns <= high_us * 1000.0;
    endfunction

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        case_unknown = unknown_events;
        cases++;
    endtask

    task automatic end_case();
        check(unknown_events == case_unknown, "outputs known throughout");
        $display("case %-58s %s", case_name, case_failures == 0 ? "ok" : "failed");
    endtask

    // CONVERSIONS
    task automatic start_conversion(input logic [1:0] new_mode, input real khz);
        mode = new_mode;
        osc_khz = khz;
        edges = 0;
        analog_en_rises = 0;
        windows = 0;
        valid_falls = 0;
        t_start = $realtime;
        enable = 1'b1;
    endtask

    task automatic await_valid(input real limit_us);
        bit seen = 1'b0;
        fork
            begin
                @(posedge valid);
                seen = 1'b1;
            end
            #(limit_us * 1000.0);
        join_any
        disable fork;
        check(seen, $sformatf("valid within %0.0f us of enable", limit_us));
        #1;
        if (windows == 1)
            $display("     code %5d  edges %6d  timeout %b  enable to valid %9.2f us  handover %5.2f us", code,
                     edges, timeout, (t_valid - t_start) / 1000.0, (t_valid - t_close) / 1000.0);
        else
            $display("     code %5d  edges %6d  timeout %b  enable to valid %9.2f us", code, edges, timeout,
                     (t_valid - t_start) / 1000.0);
    endtask

    task automatic check_reading(input int window_cycles, input real limit_us);
        int counted;
        counted = edges > 16'hffff ? 16'hffff : edges;
        check(timeout === 1'b0, "no timeout");
        check(code + 1 >= counted && code <= counted + 1, $sformatf("code %0d against %0d edges", code, edges));
        check(analog_en === 1'b0, "analog_en low with valid");
        check(analog_en_rises == 1 && windows == 1, "one power-up and one window");
        check(t_analog_en - t_start <= 4000.0, "analog_en within 4 cycles of enable");
        check(between(t_open - t_ready, WAKE_CYCLES, WAKE_CYCLES + 5), "window opens 50 cycles after ready");
        check(between(t_close - t_open, window_cycles - 0.001, window_cycles + 0.001),
              $sformatf("window of %0d cycles", window_cycles));
        check(t_valid - t_close <= HANDOVER_CYCLES * 1000.0, "handover within 20 cycles");
        check(t_valid - t_start <= limit_us * 1000.0, $sformatf("enable to valid within %0.0f us", limit_us));
    endtask

    task automatic check_timeout(input realtime t_from, input string what);
        check(timeout === 1'b1 && code === 16'd0, "timeout with code 0");
        check(analog_en === 1'b0, "analog_en low with valid");
        check(between(t_valid - t_from, TIMEOUT_CYCLES - 1, TIMEOUT_CYCLES + 3),
              $sformatf("timeout 64 cycles after %s", what));
    endtask

    task automatic end_conversion();
        logic [15:0] held_code;
        logic        held_timeout;
        held_code = code;
        held_timeout = timeout;
        #20_000;
        check(valid === 1'b1 && code === held_code && timeout === held_timeout,
              "code, valid and timeout hold while enable is high");
        check(analog_en_rises == 1, "no second conversion while enable stays high");
        enable = 1'b0;
        #4_000;
        check(valid === 1'b0 && timeout === 1'b0, "valid and timeout fall with enable");
        check(code === held_code, "code kept after enable falls");
        #6_000;
    endtask

    task automatic convert(input string name, input logic [1:0] new_mode, input real khz,
                           input int window_cycles, input real limit_us);
        begin_case(name);
        start_conversion(new_mode, khz);
        await_valid(limit_us + 200.0);
        check_reading(window_cycles, limit_us);
        end_conversion();
        end_case();
    endtask

    // The oscillator stops with the window open and stays stopped through the next wake, so the
    // osc domain still holds that window and its count. Back within the 64 cycles that follow the
    // wake, the conversion must count its own window alone, and later it must time out.
    task automatic stop_and_restart(input string name, input real restart_us);
        begin_case(name);
        start_conversion(2'b10, TT_KHZ);
        wait (dut.window);
        #100_000;
        hold_osc(1'b0);
        await_valid(QUICK_LIMIT_US + 200.0);
        check_timeout(t_close, "the window");
        end_conversion();

        start_conversion(2'b10, TT_KHZ);
        fork
            begin
                wait (ready);
                #((WAKE_CYCLES + restart_us) * 1000.0);
                osc_held = 1'b0;
            end
        join_none
        await_valid(QUICK_LIMIT_US + 200.0);
        osc_held = 1'b0;
        if (restart_us < TIMEOUT_CYCLES - 10) begin
            check(timeout === 1'b0, "no timeout");
            check(code + 1 >= edges && code <= edges + 1, $sformatf("code %0d against %0d edges", code, edges));
            check(between(t_close - t_open, 250 - 0.001, 250 + 0.001), "window of 250 cycles");
        end else begin
            check_timeout(t_ready + (WAKE_CYCLES + 2) * 1000.0, "the wake");
            check(windows == 0, "no window");
        end
        end_conversion();
        end_case();
    endtask

    // BACK-TO-BACK CASES
    real        back_khz [5]     = '{TT_COLD_KHZ, TT_KHZ, TT_HOT_KHZ, HIGHEST_KHZ, LOWEST_KHZ};
    logic [1:0] back_modes [5]   = '{2'b10, 2'b00, 2'b10, 2'b11, 2'b00};
    int         back_windows [5] = '{250, 2000, 250, 250, 2000};
    real        back_limits [5]  = '{QUICK_LIMIT_US, FAST_LIMIT_US, QUICK_LIMIT_US, QUICK_LIMIT_US, FAST_LIMIT_US};

    // SEQUENCE
    initial begin
        logic [15:0] held_code;

        // The supply ramps to 1.2 V in 1 ms with enable high, and reset is released as it passes
        // 1.08 V, at 0.9 ms
        begin_case("start from reset, enable high in a 1 ms supply ramp");
        ready_us = READY_LATE_US;
        enable = 1'b1;
        mode = 2'b00;
        osc_khz = TT_KHZ;
        #1 rst_n = 1'b0;
        #900_249;
        check(analog_en === 1'b0 && valid === 1'b0 && timeout === 1'b0 && code === 16'd0,
              "outputs cleared in reset");
        check(analog_en_rises == 0, "analog blocks off in reset");
        edges = 0;
        windows = 0;
        t_start = $realtime;
        rst_n = 1'b1;
        await_valid(FAST_LIMIT_US + 200.0);
        check_reading(2000, FAST_LIMIT_US);
        end_conversion();
        end_case();

        // MODES
        ready_us = -1.0;
        convert("fast mode, tt, 27 C", 2'b00, TT_KHZ, 2000, FAST_LIMIT_US);
        convert("fast mode, slow corner, -40 C", 2'b00, LOWEST_KHZ, 2000, FAST_LIMIT_US);
        convert("slow mode, slow corner, -40 C", 2'b01, LOWEST_KHZ, 10000, SLOW_LIMIT_US);
        convert("slow mode, fast corner, 85 C", 2'b01, HIGHEST_KHZ, 10000, SLOW_LIMIT_US);
        convert("quick mode, slow corner, 27 C", 2'b10, SLOW_CORNER_KHZ, 250, QUICK_LIMIT_US);
        convert("mode 11 as quick, fast corner, 27 C", 2'b11, FAST_CORNER_KHZ, 250, QUICK_LIMIT_US);

        begin_case("mode changed during the conversion");
        start_conversion(2'b10, TT_KHZ);
        wait (ready);
        mode = 2'b01;
        await_valid(QUICK_LIMIT_US + 200.0);
        check_reading(250, QUICK_LIMIT_US);
        end_conversion();
        mode = 2'b10;
        end_case();

        // START-UP
        begin_case("ready 40 us after analog_en");
        ready_us = 40.0;
        start_conversion(2'b10, TT_KHZ);
        await_valid(QUICK_LIMIT_US + 200.0);
        check_reading(250, QUICK_LIMIT_US + 30.0);
        end_conversion();
        end_case();

        begin_case("ready 75 us after analog_en, after the timeout");
        ready_us = 75.0;
        start_conversion(2'b10, TT_KHZ);
        await_valid(200.0);
        check_timeout(t_analog_en, "analog_en");
        check(windows == 0, "no window");
        end_conversion();
        end_case();

        begin_case("ready never comes");
        core_dead = 1'b1;
        start_conversion(2'b00, TT_KHZ);
        await_valid(200.0);
        check_timeout(t_analog_en, "analog_en");
        check(windows == 0, "no window");
        end_conversion();
        core_dead = 1'b0;
        ready_us = -1.0;
        end_case();

        // ENABLE DROPPED
        begin_case("enable dropped in the window and raised again");
        held_code = code;
        start_conversion(2'b00, TT_HOT_KHZ);
        wait (dut.window);
        #700_300;
        enable = 1'b0;
        #4_000;
        check(analog_en === 1'b0 && dut.window === 1'b0, "analog_en and the window fall with enable");
        #16_000;
        check(valid === 1'b0 && valid_falls == 0, "no valid from the dropped conversion");
        check(code === held_code, "code kept from the last conversion");
        start_conversion(2'b00, TT_HOT_KHZ);
        await_valid(FAST_LIMIT_US + 200.0);
        check_reading(2000, FAST_LIMIT_US);
        end_conversion();
        end_case();

        begin_case("enable dropped before ready and raised again");
        start_conversion(2'b10, TT_KHZ);
        wait (analog_en);
        #5_000;
        enable = 1'b0;
        #3_000;
        check(analog_en === 1'b0, "analog_en falls with enable");
        start_conversion(2'b10, TT_KHZ);
        await_valid(QUICK_LIMIT_US + 200.0);
        check_reading(250, QUICK_LIMIT_US);
        end_conversion();
        end_case();

        // STOPPED OSCILLATOR
        convert("good conversion before a stop", 2'b10, TT_KHZ, 250, QUICK_LIMIT_US);

        begin_case("oscillator held low from the start");
        hold_osc(1'b0);
        start_conversion(2'b10, TT_KHZ);
        await_valid(QUICK_LIMIT_US + 200.0);
        check_timeout(t_close, "the window");
        end_conversion();
        end_case();

        begin_case("oscillator held high from the start");
        hold_osc(1'b1);
        start_conversion(2'b10, TT_KHZ);
        await_valid(QUICK_LIMIT_US + 200.0);
        check_timeout(t_close, "the window");
        end_conversion();
        osc_held = 1'b0;
        end_case();

        begin_case("oscillator stops inside the window");
        start_conversion(2'b10, TT_KHZ);
        wait (dut.window);
        #100_000;
        hold_osc(1'b1);
        await_valid(QUICK_LIMIT_US + 200.0);
        check_timeout(t_close, "the window");
        end_conversion();
        osc_held = 1'b0;
        end_case();

        convert("conversion after the stop", 2'b10, TT_KHZ, 250, QUICK_LIMIT_US);

        stop_and_restart("oscillator back 20 us after the next wake", 20.0);
        stop_and_restart("oscillator back 100 us after the next wake", 100.0);

        // BACK TO BACK
        // enable is low for 2.5 cycles between conversions, the shortest that the synchroniser
        // is sure to see
        begin_case("five conversions back to back");
        for (int index = 0; index < 5; index++) begin
            start_conversion(back_modes[index], back_khz[index]);
            await_valid(back_limits[index] + 200.0);
            check_reading(back_windows[index], back_limits[index]);
            enable = 1'b0;
            #2_500;
        end
        #4_000;
        check(valid === 1'b0, "valid falls with enable");
        end_case();

        // COUNTER LIMIT
        begin_case("count saturates at 65535, slow mode at 10 MHz");
        start_conversion(2'b01, 10_000.0);
        await_valid(SLOW_LIMIT_US + 200.0);
        check_reading(10000, SLOW_LIMIT_US);
        check(code === 16'hffff, "code at 65535");
        end_conversion();
        end_case();

        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
