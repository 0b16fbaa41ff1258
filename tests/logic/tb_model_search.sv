`timescale 1ns/1ps

module tb_model_search;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b1;
  logic ring_clk = 1'b0;
  wire [5:0] code;
  wire done, ring_en, ring_run;
  logic [31:0] period_ps [0:63];
  string path;
  integer cycles = 0;

  suntrim_ctrl dut (
    .clk(clk), .rst_n(rst_n), .en(en), .track(1'b0), .load(1'b0), .code_in(6'd0), .ring_clk(ring_clk),
    .code(code), .done(done), .ring_en(ring_en), .ring_run(ring_run)
  );

  always #500 clk = ~clk;

  // ring at the model's period for the code on the pins
  always begin
    if (ring_run) #(period_ps[code] / 2000.0) ring_clk = ~ring_clk;
    else begin
      ring_clk = 1'b0;
      @(posedge ring_run);
    end
  end

  always @(posedge clk) if (rst_n) cycles <= cycles + 1;

  initial begin
    if (!$value$plusargs("periods=%s", path)) $fatal(1, "no +periods table");
    $readmemh(path, period_ps);
    if (^period_ps[63] === 1'bx) $fatal(1, "period table is short");
    #2300 rst_n = 1'b1;
    while (!done && cycles < 1000) @(posedge clk);
    if (!done) $fatal(1, "no done after 1000 cycles");
    $display("done_cycles %0d", cycles);
    $display("code %0d", code);
    $finish;
  end
endmodule
