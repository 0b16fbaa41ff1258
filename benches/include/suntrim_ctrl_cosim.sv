`timescale 1ns/1ps

// vlnggen orders the ports of the compiled model by itself, so the logic is wrapped into one
// input vector and one output vector, each taken MSB first by d_cosim
module suntrim_ctrl_cosim (
    input  logic [11:0] in,
    output logic [8:0]  out
);

    logic [5:0] code;
    logic       done, ring_en, ring_run;

    suntrim_ctrl u_ctrl (
        .clk      (in[11]),
        .rst_n    (in[10]),
        .en       (in[9]),
        .track    (in[8]),
        .load     (in[7]),
        .code_in  (in[6:1]),
        .ring_clk (in[0]),
        .code     (code),
        .done     (done),
        .ring_en  (ring_en),
        .ring_run (ring_run)
    );

    assign out = {code, done, ring_en, ring_run};

endmodule
