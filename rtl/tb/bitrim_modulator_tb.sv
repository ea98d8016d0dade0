// Checks the modulator's stream clock by clock against the model's expected bits.

module bitrim_modulator_tb;

  `include "bitrim_modulator_cases.svh"

  // CASES
  integer clocks, expected;
  integer cases = 0, checked = 0, failures = 0, misses;

  initial begin
    open_cases("streams");

    found = $fscanf(file, "%d %d %d %d %d", code_word, trim_word, gain_word, fine_word, clocks);
    while (found == 5) begin
      if ($isunknown({code_word, trim_word, gain_word, fine_word, clocks}) || clocks < 1)
        $fatal(1, "unreadable case header after %0d cases", cases);
      load();

      // COMPARE
      misses = 0;
      for (int k = 1; k <= clocks; k++) begin
        if ($fscanf(file, "%d", expected) != 1 || !(expected === 0 || expected === 1))
          $fatal(1, "stream of code %0d trim %0d gain %0d fine %0d is short or unreadable at clock %0d",
                 code_word, trim_word, gain_word, fine_word, k);
        @(negedge clk);
        if (\bit !== expected[0]) begin
          if (misses == 0)
            $display("miss: code %0d trim %0d gain %0d fine %0d, first at clock %0d, bit %b where the model gives %0d",
                     code_word, trim_word, gain_word, fine_word, k, \bit , expected);
          misses++;
        end
        checked++;
      end
      if (misses > 0)
        $display("miss: code %0d trim %0d gain %0d fine %0d, %0d of %0d clocks",
                 code_word, trim_word, gain_word, fine_word, misses, clocks);
      failures += misses;
      cases++;
      found = $fscanf(file, "%d %d %d %d %d", code_word, trim_word, gain_word, fine_word, clocks);
    end
    close_cases(cases);

    // SUMMARY
    $display("cases = %0d", cases);
    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
