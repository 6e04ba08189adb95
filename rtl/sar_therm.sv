// Binary to thermometer decoder for the unary MSB units.
module sar_therm (
  input  logic [4:0]  value,
  output logic [30:0] unary
);

  always_comb begin
    for (int i = 0; i < 31; i++)
      unary[i] = (5'(i) < value);
  end

endmodule
