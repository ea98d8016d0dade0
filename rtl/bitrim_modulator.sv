// First-order modulator that turns the trimmed code into a pulse-density stream.

module bitrim_modulator (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] code,
  input  logic [4:0] trim,  // two's complement
  output logic       \bit 
);

  // EFFECTIVE CODE
  logic [9:0] sum;
  logic [7:0] effective;

  assign sum = {2'b00, code} + {{5{trim[4]}}, trim};
  assign effective = sum[9] ? 8'd0 : (sum[8] ? 8'd255 : sum[7:0]);

  // ACCUMULATOR
  logic [7:0] accumulator;
  logic [8:0] total;

  assign total = {1'b0, accumulator} + {1'b0, effective};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= 8'd0;
      \bit        <= 1'b0;
    end else begin
      accumulator <= total[7:0];
      \bit        <= total[8];
    end
  end

endmodule
