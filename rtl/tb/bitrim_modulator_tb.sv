// Checks the modulator's stream clock by clock against the model's expected bits.

module bitrim_modulator_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;  // starts high so that the first case gets a reset edge
  logic [7:0] code = 8'd0;
  logic [4:0] trim = 5'd0;
  logic       \bit ;

  bitrim_modulator dut (.*);

  always #5 clk = ~clk;

  // CASES
  string  path;
  integer file, found;
  integer code_word, trim_word, clocks, expected;
  integer cases = 0, checked = 0, failures = 0, misses;

  initial begin
    if (!$value$plusargs("streams=%s", path)) $fatal(1, "no +streams=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    found = $fscanf(file, "%d %d %d", code_word, trim_word, clocks);
    while (found == 3) begin
      if ($isunknown({code_word, trim_word, clocks}) || clocks < 1)
        $fatal(1, "unreadable case header after %0d cases", cases);

      // LOAD UNDER RESET
      @(negedge clk);
      rst_n = 1'b0;
      code  = code_word[7:0];
      trim  = trim_word[4:0];
      repeat (2) @(negedge clk);
      rst_n = 1'b1;

      // COMPARE
      misses = 0;
      for (int k = 1; k <= clocks; k++) begin
        if ($fscanf(file, "%d", expected) != 1 || !(expected === 0 || expected === 1))
          $fatal(1, "stream of code %0d trim %0d is short or unreadable at clock %0d", code_word, trim_word, k);
        @(negedge clk);
        if (\bit !== expected[0]) begin
          if (misses == 0)
            $display("miss: code %0d trim %0d, first at clock %0d, bit %b where the model gives %0d",
                     code_word, trim_word, k, \bit , expected);
          misses++;
        end
        checked++;
      end
      if (misses > 0) $display("miss: code %0d trim %0d, %0d of %0d clocks", code_word, trim_word, misses, clocks);
      failures += misses;
      cases++;
      found = $fscanf(file, "%d %d %d", code_word, trim_word, clocks);
    end
    // Icarus gives 0 rather than -1 when only white space is left before the end of the file.
    if (found > 0 || !$feof(file)) $fatal(1, "unreadable case header after %0d cases", cases);
    if (cases == 0) $fatal(1, "no case in %s", path);
    $fclose(file);

    // SUMMARY
    $display("cases = %0d", cases);
    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
