// Single-vector wrapper of the modulator for d_cosim.

module bitrim_modulator_cosim (
  input  wire [14:0] inputs,  // clk, rst_n, code[7:0], trim[4:0]
  output wire        outputs
);

  bitrim_modulator modulator (
    .clk   (inputs[14]),
    .rst_n (inputs[13]),
    .code  (inputs[12:5]),
    .trim  (inputs[4:0]),
    .\bit  (outputs)
  );

endmodule
