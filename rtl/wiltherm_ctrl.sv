// Conversion controller for the Wiltherm temperature sensor.

module wiltherm_ctrl (
    input  logic        clk,        // 1 MHz system clock
    input  logic        rst_n,
    input  logic        enable,
    input  logic [1:0]  mode,       // sampled when a conversion starts
    input  logic        osc,
    input  logic        ready,
    output logic        analog_en,
    output logic [15:0] code,
    output logic        valid,
    output logic        timeout
);

    // PARAMETERS
    localparam int WAKE_CYCLES    = 50;
    localparam int TIMEOUT_CYCLES = 64;
    localparam int FAST_CYCLES    = 2000;
    localparam int SLOW_CYCLES    = 10000;
    localparam int QUICK_CYCLES   = 250;

    typedef enum logic [2:0] {
        IDLE,
        WAIT_READY,
        WAKE,
        WINDOW,
        HANDOVER,
        DONE
    } state_t;

    // SIGNALS
    logic [1:0]  enable_sync;
    logic [1:0]  ready_sync;
    logic [1:0]  ack_sync;
    logic [1:0]  echo_sync;
    logic        enable_s;
    logic        ready_s;
    logic        ack_s;
    logic        echo_s;        // window as the osc domain last saw it

    state_t      state;
    logic        armed;
    logic [13:0] timer;
    logic [13:0] window_last;   // window length minus one
    logic        window;        // read by the cosim wrapper
    logic        ack_expected;

    logic [2:0]  window_sync;   // osc domain
    logic [15:0] count;         // osc domain
    logic        ack_toggle;    // osc domain

    // CLK DOMAIN SYNCHRONISERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_sync <= 2'b00;
            ready_sync  <= 2'b00;
            ack_sync    <= 2'b00;
            echo_sync   <= 2'b00;
        end else begin
            enable_sync <= {enable_sync[0], enable};
            ready_sync  <= {ready_sync[0], ready};
            ack_sync    <= {ack_sync[0], ack_toggle};
            echo_sync   <= {echo_sync[0], window_sync[2]};
        end
    end

    assign enable_s = enable_sync[1];
    assign ready_s  = ready_sync[1];
    assign ack_s    = ack_sync[1];
    assign echo_s   = echo_sync[1];

    // CLK DOMAIN STATE MACHINE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            armed        <= 1'b1;
            timer        <= '0;
            window_last  <= '0;
            window       <= 1'b0;
            ack_expected <= 1'b0;
            analog_en    <= 1'b0;
            code         <= '0;
            valid        <= 1'b0;
            timeout      <= 1'b0;
        end else if (!enable_s) begin
            // enable low aborts a conversion and rearms
            state     <= IDLE;
            armed     <= 1'b1;
            timer     <= '0;
            window    <= 1'b0;
            analog_en <= 1'b0;
            valid     <= 1'b0;
            timeout   <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (armed) begin
                        armed     <= 1'b0;
                        analog_en <= 1'b1;
                        timer     <= '0;
                        state     <= WAIT_READY;
                        case (mode)
                            2'b00:   window_last <= 14'(FAST_CYCLES - 1);
                            2'b01:   window_last <= 14'(SLOW_CYCLES - 1);
                            default: window_last <= 14'(QUICK_CYCLES - 1);
                        endcase
                    end
                end

                WAIT_READY: begin
                    timer <= timer + 1'b1;
                    if (ready_s) begin
                        timer <= '0;
                        state <= WAKE;
                    end else if (timer == 14'(TIMEOUT_CYCLES - 1)) begin
                        code      <= '0;
                        valid     <= 1'b1;
                        timeout   <= 1'b1;
                        analog_en <= 1'b0;
                        state     <= DONE;
                    end
                end

                WAKE: begin
                    // An oscillator that stopped with an earlier window open still holds that
                    // window and its count, so the window opens only once the osc domain has
                    // seen it low.
                    timer <= timer + 1'b1;
                    if (timer >= 14'(WAKE_CYCLES - 1) && !echo_s) begin
                        timer  <= '0;
                        window <= 1'b1;
                        state  <= WINDOW;
                    end else if (timer == 14'(WAKE_CYCLES + TIMEOUT_CYCLES - 1)) begin
                        code      <= '0;
                        valid     <= 1'b1;
                        timeout   <= 1'b1;
                        analog_en <= 1'b0;
                        state     <= DONE;
                    end
                end

                WINDOW: begin
                    timer <= timer + 1'b1;
                    if (timer == window_last) begin
                        // The osc domain toggles ack after it sees this close. The
                        // window opened only after it had seen the earlier one close,
                        // so any older toggle has already reached ack_s by now.
                        timer        <= '0;
                        window       <= 1'b0;
                        ack_expected <= ~ack_s;
                        state        <= HANDOVER;
                    end
                end

                HANDOVER: begin
                    timer <= timer + 1'b1;
                    if (ack_s == ack_expected) begin
                        // count has been still since the toggle, so the bus is
                        // copied without a synchroniser
                        code      <= count;
                        valid     <= 1'b1;
                        analog_en <= 1'b0;
                        state     <= DONE;
                    end else if (timer == 14'(TIMEOUT_CYCLES - 1)) begin
                        code      <= '0;
                        valid     <= 1'b1;
                        timeout   <= 1'b1;
                        analog_en <= 1'b0;
                        state     <= DONE;
                    end
                end

                DONE: ;

                default: state <= IDLE;
            endcase
        end
    end

    // OSC DOMAIN
    // rst_n clears these flops without osc, so a stopped oscillator can
    // never hand over the count of an earlier conversion.
    always_ff @(posedge osc or negedge rst_n) begin
        if (!rst_n) begin
            window_sync <= 3'b000;
            count       <= '0;
            ack_toggle  <= 1'b0;
        end else begin
            window_sync <= {window_sync[1:0], window};

            if (window_sync[1] && !window_sync[2])
                count <= 16'd1;
            else if (window_sync[1] && count != 16'hffff)
                count <= count + 1'b1;

            if (!window_sync[1] && window_sync[2])
                ack_toggle <= ~ack_toggle;
        end
    end

endmodule
