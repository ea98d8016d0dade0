// Single-vector wrapper of the modulator for d_cosim.

module bitrim_modulator_cosim (
  input  wire [25:0] inputs,  // clk, rst_n, code[7:0], trim[4:0], gain[6:0], fine[3:0]
  output wire        outputs
);

  bitrim_modulator modulator (
    .clk   (inputs[25]),
    .rst_n (inputs[24]),
    .code  (inputs[23:16]),
    .trim  (inputs[15:11]),
    .gain  (inputs[10:4]),
    .fine  (inputs[3:0]),
    .\bit  (outputs)
  );

endmodule
