// Successive-approximation controller of the stoat-sar macro.
module sar_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmp,      // high when the DAC is above the input
  output logic        rst,      // top-plate switches closed
  output logic        smp,      // bootstrap may track
  output logic [30:0] bm,
  output logic [4:0]  bl,
  output logic [9:0]  code,
  output logic        valid
);

  localparam logic [3:0] LAST = 4'd11;
  localparam logic [9:0] MID  = 10'd512;

  logic [3:0] count;
  logic [9:0] trial;    // trial code D
  logic [9:0] bit_mask; // bit under trial
  logic [9:0] decided;

  // TRIAL BIT
  // Bit 9 is tried in count 2 and bit 0 in count 11.
  always_comb begin
    bit_mask = '0;
    if (count >= 4'd2)
      bit_mask = 10'd1 << (LAST - count);
  end

  assign decided = cmp ? (trial & ~bit_mask) : trial;

  // SEQUENCE
  // smp stays low in reset, so the bootstrap never tracks while the supplies and vmid come up. It rises with
  // rst, or one edge after reset is released, and falls one edge after the sampling instant (rst falling).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      rst   <= 1'b1;
      smp   <= 1'b0;
      trial <= MID;
      code  <= '0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;

      if (count == LAST) begin
        count <= '0;
        rst   <= 1'b1;
        smp   <= 1'b1;
        trial <= MID;
        code  <= decided;
        valid <= 1'b1;
      end else begin
        count <= count + 4'd1;
        rst   <= (count == 4'd0);
        smp   <= (count <= 4'd1);
        if (count >= 4'd2)
          trial <= decided | (bit_mask >> 1);
      end
    end
  end

  // DRIVER LEVELS
  sar_therm therm (
    .value (trial[9:5]),
    .unary (bm)
  );

  assign bl = trial[4:0];

endmodule
