`timescale 1ns/1ps

module suntrim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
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

    localparam logic [7:0] CLEAR_COUNT  = 8'd130;
    localparam logic [5:0] START_CODE   = 6'b100000;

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
    logic       hold_rst_n;
    logic       run_rst_n;

    // reset synchronisers
    // EN low abandons a search without a clock edge. It resets the sequencer,
    // the counter and the ring controls but never the code register or DONE.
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

    // one count in hand above the 128 edges of 2 MHz centres the result
    assign too_fast = count >= CLEAR_COUNT;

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
        end else begin
            timer <= last ? 6'd0 : timer + 6'd1;
            clear <= state == SETTLE && timer < 6'(CLEAR_CYCLES);

            case (state)
                // DONE high means the code is final, whichever way a DONE
                // flop that caught EN falling has resolved
                IDLE:
                    if (!done) begin
                        state <= WAKE;
                        trial <= START_CODE;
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
                        trial <= trial >> 1;
                        if (trial[0]) state <= FINISH;
                        else          state <= SETTLE;
                    end
                FINISH: begin
                    ring_run <= 1'b0;
                    state    <= STOP;
                end
                STOP: begin
                    ring_en <= 1'b0;
                    state   <= IDLE;
                end
            endcase
        end

    // code register and DONE
    // Both are written on clk only and DONE rises one cycle after the last
    // code write, so an abandon that races the final edges cannot leave DONE
    // high over a partial code.
    always_ff @(posedge clk or negedge hold_rst_n)
        if (!hold_rst_n) begin
            code <= START_CODE;
            done <= 1'b0;
        end else begin
            if (state == WAKE && timer == 6'd0)
                code <= START_CODE;
            else if (state == READ && last)
                code <= (too_fast ? code & ~trial : code) | (trial >> 1);

            if (state == FINISH)
                done <= 1'b1;
        end

endmodule
