// First-order modulator that turns the trimmed code into a pulse-density stream.

module bitrim_modulator (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] code,
  input  logic [4:0] trim,  // two's complement
  input  logic [6:0] gain,  // two's complement
  input  logic [3:0] fine,
  output logic       \bit 
);

  // EFFECTIVE CODE
  logic signed [8:0]  offset;  // code - 128
  logic signed [14:0] product;
  logic signed [14:0] rounded;
  logic signed [4:0]  correction;
  logic [9:0] sum;
  logic [7:0] effective;

  assign offset  = $signed({1'b0, code}) - 9'sd128;
  assign product = $signed(gain) * offset;
  assign rounded = product + $signed({5'd0, fine, 6'd0}) + 15'sd512;

  // The top five bits are rounded >>> 10, a floor, so the 512 added before rounds halves up.
  assign correction = rounded[14:10];

  assign sum = {2'b00, code} + {{5{trim[4]}}, trim} + {{5{correction[4]}}, correction};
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
