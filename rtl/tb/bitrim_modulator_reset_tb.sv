// Counts the clocks at which the modulator's output is unknown once reset has been asserted.

module bitrim_modulator_reset_tb;

  localparam int CLOCKS = 300;  // per case after release, past one 256-clock period

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;  // the pin is undriven until the supply settles
  logic [7:0] code = 8'bx;
  logic [4:0] trim = 5'bx;
  logic [6:0] gain = 7'bx;
  logic [3:0] fine = 4'bx;
  logic       \bit ;
  logic       armed = 1'b0;

  bitrim_modulator dut (.*);

  always #5 clk = ~clk;

  // SAMPLING
  integer sampled = 0, unknown = 0;
  logic   glitched = 1'b0;  // an unknown between two samples, such as one cleared by the next edge

  always @(\bit ) if (armed && $isunknown(\bit )) glitched = 1'b1;

  always @(negedge clk) begin
    if (armed) begin
      sampled++;
      if (glitched || $isunknown(\bit )) begin
        if (unknown == 0)
          $display("unknown: bit %s in the clock before %0t, code %b trim %b gain %b fine %b rst_n %b",
                   $isunknown(\bit ) ? "unknown" : "unknown for part", $time, code, trim, gain, fine, rst_n);
        unknown++;
      end
      glitched = 1'b0;
    end
  end

  // CASES
  task automatic run_case(input logic [7:0] code_word, input logic [4:0] trim_word,
                          input logic [6:0] gain_word, input logic [3:0] fine_word);
    @(posedge clk);
    #2;
    rst_n = 1'b0;
    armed = 1'b1;
    code  = 8'bx;
    trim  = 5'bx;
    gain  = 7'bx;
    fine  = 4'bx;
    repeat (3) @(posedge clk);
    code = code_word;
    trim = trim_word;
    gain = gain_word;
    fine = fine_word;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (CLOCKS) @(posedge clk);
  endtask

  initial begin
    repeat (3) @(posedge clk);
    run_case(8'd0, -5'sd16, 7'd0, 4'd0);
    run_case(8'd128, 5'd0, 7'd0, 4'd0);
    run_case(8'd255, 5'sd15, 7'd0, 4'd0);
    run_case(8'd255, -5'sd16, 7'd0, 4'd0);
    run_case(8'd1, -5'sd1, 7'd0, 4'd0);
    run_case(8'd0, -5'sd16, 7'sd63, 4'd15);
    run_case(8'd0, 5'sd15, -7'sd64, 4'd0);
    run_case(8'd255, 5'sd15, 7'sd63, 4'd15);
    run_case(8'd255, -5'sd16, -7'sd64, 4'd15);
    run_case(8'd192, 5'd0, -7'sd1, 4'd8);

    // SUMMARY
    @(negedge clk);
    $display("sampled = %0d", sampled);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
