`timescale 1ns/1ps

module suntrim_ring_counter (
    input  logic       ring_clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       gate,
    output logic [7:0] count
);

    logic gate_meta;
    logic gate_sync;
    logic count_rst_n;

    // window gate from the clk domain
    always_ff @(posedge ring_clk or negedge rst_n)
        if (!rst_n) {gate_sync, gate_meta} <= 2'b00;
        else        {gate_sync, gate_meta} <= {gate_meta, gate};

    // clear is a clk-domain flop used as an asynchronous clear. It is released
    // three clk cycles before the gate rises and the gate still has to pass
    // two ring_clk flops, so its release never meets a counting edge.
    assign count_rst_n = rst_n & ~clear;

    // saturating edge counter
    always_ff @(posedge ring_clk or negedge count_rst_n)
        if (!count_rst_n)                      count <= 8'd0;
        else if (gate_sync && count != 8'd255) count <= count + 8'd1;

endmodule
