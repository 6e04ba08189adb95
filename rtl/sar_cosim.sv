// Flat-vector wrapper of the controller for d_cosim.
module sar_cosim (
  input  logic [2:0]  din,
  output logic [24:0] dout_upper,
  output logic [23:0] dout_lower
);

  // The ngspice shim tests output bits with an int mask (1 << i), which breaks
  // above bit 31, so the 49 outputs are split into halves of 25 and 24 bits. The
  // two keep their declaration order in Verilator, and rtl.mk checks it after every
  // build.
  logic [48:0] dout;

  assign dout_upper = dout[48:24];
  assign dout_lower = dout[23:0];

  // d_cosim lists each vector's bits highest first, so the instance reads
  // [clk rst_n cmp] and [rst smp bm30..bm0 bl4..bl0 code9..code0 valid].
  sar_ctrl ctrl (
    .clk   (din[2]),
    .rst_n (din[1]),
    .cmp   (din[0]),
    .rst   (dout[48]),
    .smp   (dout[47]),
    .bm    (dout[46:16]),
    .bl    (dout[15:11]),
    .code  (dout[10:1]),
    .valid (dout[0])
  );

  // RESULT LOG
  // Each result is written to ngspice's output as it is decided and flushed at once, so that a long run
  // can be followed. The line has no '=' because signoff reads "name = number" lines of a deck's output.
  always @(posedge dout[0]) begin
    $display("sar_cosim: result %0d", dout[10:1]);
    $fflush;
  end

endmodule
