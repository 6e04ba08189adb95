// Reset test of the controller: no output unknown once rst_n has been low, and rst and smp at their levels.
`timescale 1ns / 1ps

module sar_reset_tb;

  localparam real PERIOD = 1000.0 / 1.2;  // ns, 1.2 MHz
  localparam int CONVERSIONS = 8;
  localparam int REPORTED = 20;           // unknowns printed in full

  logic        clk, rst_n, cmp;
  logic        rst, smp;
  logic [30:0] bm;
  logic [4:0]  bl;
  logic [9:0]  code;
  logic        valid;

  int unknown_outputs = 0;
  int level_failures = 0;
  int checks = 0;
  bit running = 0;

  sar_ctrl ctrl (
    .clk   (clk),
    .rst_n (rst_n),
    .cmp   (cmp),
    .rst   (rst),
    .smp   (smp),
    .bm    (bm),
    .bl    (bl),
    .code  (code),
    .valid (valid)
  );

  initial clk = 1'b0;
  always #(PERIOD / 2.0) clk = ~clk;

  task automatic known(input logic [30:0] value, input string name);
    checks++;
    if ((^value) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= REPORTED) $display("UNKNOWN at %0.3f ns: %s = %b", $realtime, name, value);
    end
  endtask

  task automatic level(input bit pass, input string what);
    checks++;
    if (!pass) begin
      level_failures++;
      if (level_failures <= REPORTED) $display("LEVEL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // EVERY CLOCK EDGE
  // Outputs are read 1 ns after each edge, once the registers and the decoder have settled.
  int edges_after_reset = 0;

  always @(posedge clk) if (rst_n === 1'b1) edges_after_reset++;

  always @(clk) if (running) begin
    #1;
    known(31'(rst), "rst");
    known(31'(smp), "smp");
    known(bm, "bm");
    known(31'(bl), "bl");
    known(31'(code), "code");
    known(31'(valid), "valid");

    // reset levels, then the smp window of every conversion
    if (rst_n !== 1'b1)
      level(rst === 1'b1 && smp === 1'b0, $sformatf("rst %b and smp %b in reset", rst, smp));
    else if (edges_after_reset == 0)
      level(smp === 1'b0, $sformatf("smp %b before the first edge after reset", smp));
    else
      level(smp === (ctrl.count <= 4'd2), $sformatf("smp %b in count %0d", smp, ctrl.count));
  end

  // COMPARATOR
  // Unknown in reset and while tracking, where the controller must ignore it, and otherwise pseudo-random
  // decisions that change at the falling edge, as the comparator's output latch does.
  int unsigned state = 32'd7919;

  always @(negedge clk)
    if (rst_n === 1'b1 && rst === 1'b0) begin
      state = state * 32'd1664525 + 32'd1013904223;
      cmp <= state[31];
    end else
      cmp <= 1'bx;

  initial begin
    cmp = 1'bx;
    rst_n = 1'bx;
    #(PERIOD / 4.0) rst_n = 1'b0;
    running = 1;
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (CONVERSIONS * 12) @(posedge clk);
    #(PERIOD / 2.0) running = 0;

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("level_failures = %0d", level_failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
