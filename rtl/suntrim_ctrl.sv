`timescale 1ns/1ps

module suntrim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       track,
    input  logic       load,
    input  logic [5:0] code_in,
    input  logic       ring_clk,
    output logic [5:0] code,
    output logic       done,
    output logic       ring_en,
    output logic       ring_run
);

    // phase lengths in clk cycles
    localparam int WAKE_CYCLES   = 18;
    localparam int PRESET_CYCLES = 2;
    localparam int SETTLE_CYCLES = 8;
    localparam int WINDOW_CYCLES = 64;
    localparam int READ_CYCLES   = 2;
    localparam int CLEAR_CYCLES  = 4;

    // windows of a track before it goes on as a search
    localparam int TRACK_WINDOWS = 4;

    localparam logic [7:0] CLEAR_COUNT = 8'd130;
    localparam logic [7:0] RAISE_COUNT = 8'd125;
    localparam logic [5:0] START_CODE  = 6'b100000;

    typedef enum logic [2:0] {
        IDLE, WAKE, PRESET, SETTLE, COUNT, READ, FINISH, STOP
    } state_t;

    state_t     state;
    logic [5:0] timer;
    logic [5:0] trial;
    logic       last;
    logic       gate;
    logic       clear;
    logic [7:0] count;
    logic       too_fast;
    logic       too_slow;
    logic       woken;
    logic       tracking;
    logic [1:0] misses;
    logic       give_up;
    logic       released;
    logic       loading;
    logic       hold_rst_n;
    logic       run_rst_n;

    // reset synchronisers
    // EN low abandons a search or a track without a clock edge. It resets the
    // sequencer, the counter and the ring controls but never the code register
    // or DONE.
    suntrim_reset_sync u_hold_sync (
        .clk    (clk),
        .arst_n (rst_n),
        .rst_n  (hold_rst_n)
    );

    suntrim_reset_sync u_run_sync (
        .clk    (clk),
        .arst_n (rst_n & en),
        .rst_n  (run_rst_n)
    );

    // edge counter on ring_clk
    suntrim_ring_counter u_counter (
        .ring_clk (ring_clk),
        .rst_n    (run_rst_n),
        .clear    (clear),
        .gate     (gate),
        .count    (count)
    );

    // one count in hand above the 128 edges of 2 MHz centres the search;
    // a track ends on 126 to 129
    assign too_fast = count >= CLEAR_COUNT;
    assign too_slow = count <= RAISE_COUNT;
    assign give_up  = misses == 2'(TRACK_WINDOWS - 1);

    // LOAD and CODE_IN count only on the first edge after the release of RST_N
    assign loading = load && !released;

    // phase timer
    always_comb
        case (state)
            WAKE:    last = timer == 6'(WAKE_CYCLES - 1);
            PRESET:  last = timer == 6'(PRESET_CYCLES - 1);
            SETTLE:  last = timer == 6'(SETTLE_CYCLES - 1);
            COUNT:   last = timer == 6'(WINDOW_CYCLES - 1);
            READ:    last = timer == 6'(READ_CYCLES - 1);
            default: last = 1'b1;
        endcase

    // sequencer
    always_ff @(posedge clk or negedge run_rst_n)
        if (!run_rst_n) begin
            state    <= IDLE;
            timer    <= 6'd0;
            trial    <= 6'd0;
            gate     <= 1'b0;
            clear    <= 1'b0;
            ring_en  <= 1'b0;
            ring_run <= 1'b0;
            woken    <= 1'b1;
            tracking <= 1'b0;
            misses   <= 2'd0;
        end else begin
            timer <= last ? 6'd0 : timer + 6'd1;
            clear <= state == SETTLE && timer < 6'(CLEAR_CYCLES);
            woken <= 1'b0;

            case (state)
                // Only the first cycle after EN rises decides. DONE high means the
                // code is final, whichever way a DONE flop that caught EN falling
                // has resolved.
                IDLE:
                    if (woken && !loading) begin
                        if (!done) begin
                            state <= WAKE;
                            trial <= START_CODE;
                        end else if (track) begin
                            state    <= WAKE;
                            tracking <= 1'b1;
                            misses   <= 2'd0;
                        end
                    end
                WAKE:
                    if (last) begin
                        ring_en <= 1'b1;
                        state   <= PRESET;
                    end
                PRESET:
                    if (last) begin
                        ring_run <= 1'b1;
                        state    <= SETTLE;
                    end
                SETTLE:
                    if (last) begin
                        gate  <= 1'b1;
                        state <= COUNT;
                    end
                COUNT:
                    if (last) begin
                        gate  <= 1'b0;
                        state <= READ;
                    end
                READ:
                    if (last) begin
                        if (tracking) begin
                            if (!too_fast && !too_slow) begin
                                state <= FINISH;
                            end else if (give_up) begin
                                tracking <= 1'b0;
                                trial    <= START_CODE;
                                state    <= SETTLE;
                            end else begin
                                misses <= misses + 2'd1;
                                state  <= SETTLE;
                            end
                        end else begin
                            trial <= trial >> 1;
                            if (trial[0]) state <= FINISH;
                            else          state <= SETTLE;
                        end
                    end
                FINISH: begin
                    ring_run <= 1'b0;
                    state    <= STOP;
                end
                STOP: begin
                    ring_en  <= 1'b0;
                    tracking <= 1'b0;
                    state    <= IDLE;
                end
            endcase
        end

    // code register and DONE
    // Both are written on clk only and DONE rises one cycle after the last
    // code write, so an abandon that races the final edges cannot leave DONE
    // high over a partial code.
    always_ff @(posedge clk or negedge hold_rst_n)
        if (!hold_rst_n) begin
            code     <= START_CODE;
            done     <= 1'b0;
            released <= 1'b0;
        end else begin
            released <= 1'b1;

            if (loading) begin
                code <= code_in;
                done <= 1'b1;
            end else if (state == WAKE && timer == 6'd0) begin
                if (tracking) done <= 1'b0;
                else          code <= START_CODE;
            end else if (state == READ && last) begin
                if (!tracking)
                    code <= (too_fast ? code & ~trial : code) | (trial >> 1);
                else if (too_fast || too_slow) begin
                    if (give_up)
                        code <= START_CODE;
                    else if (too_fast && code != 6'd0)
                        code <= code - 6'd1;
                    else if (too_slow && code != 6'd63)
                        code <= code + 6'd1;
                end
            end

            if (state == FINISH)
                done <= 1'b1;
        end

endmodule
