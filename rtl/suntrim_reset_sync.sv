`timescale 1ns/1ps

module suntrim_reset_sync (
    input  logic clk,
    input  logic arst_n,
    output logic rst_n
);

    logic stage;

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) {rst_n, stage} <= 2'b00;
        else         {rst_n, stage} <= {stage, 1'b1};

endmodule
