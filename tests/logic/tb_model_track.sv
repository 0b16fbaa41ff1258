`timescale 1ns/1ps

module tb_model_track;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic load = 1'b1;
  logic ring_clk = 1'b0;
  logic [5:0] code_in;
  wire [5:0] code;
  wire done, ring_en, ring_run;
  logic [31:0] period_ps [0:63];
  string path;
  integer start;
  integer cycles = 0;
  integer windows = 0;

  suntrim_ctrl dut (
    .clk(clk), .rst_n(rst_n), .en(en), .track(1'b1), .load(load), .code_in(code_in), .ring_clk(ring_clk),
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

  always @(posedge clk) if (en) cycles <= cycles + 1;

  // the code that each window counts
  always @(posedge dut.gate) begin
    windows = windows + 1;
    $display("window %0d", code);
  end

  initial begin
    if (!$value$plusargs("periods=%s", path)) $fatal(1, "no +periods table");
    if (!$value$plusargs("start=%d", start)) $fatal(1, "no +start code");
    $readmemh(path, period_ps);
    if (^period_ps[63] === 1'bx) $fatal(1, "period table is short");
    code_in = start[5:0];

    // load the start code at the release of RST_N
    #2300 rst_n = 1'b1;
    repeat (5) @(posedge clk);
    if (!done || code !== code_in) $fatal(1, "start code not loaded");
    load = 1'b0;

    // EN rises between clk edges, as RST_N did
    repeat (10) @(posedge clk);
    #300 en = 1'b1;
    while (done && cycles < 10) @(posedge clk);
    if (done) $fatal(1, "done still high 10 cycles after en");
    while (!done && cycles < 1000) @(posedge clk);
    if (!done) $fatal(1, "no done after 1000 cycles");
    $display("done_cycles %0d", cycles);
    $display("windows %0d", windows);
    $display("code %0d", code);
    $finish;
  end
endmodule
