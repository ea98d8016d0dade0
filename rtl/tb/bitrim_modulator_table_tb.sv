// Counts the modulator's ones over one stream period from reset for each listed input.

module bitrim_modulator_table_tb;

  localparam int CLOCKS = 256;  // from a zero accumulator the count is the effective code

  `include "bitrim_modulator_cases.svh"

  // CASES
  integer ones, rows = 0;

  initial begin
    open_cases("cases");

    found = $fscanf(file, "%d %d %d %d", code_word, trim_word, gain_word, fine_word);
    while (found == 4) begin
      if ($isunknown({code_word, trim_word, gain_word, fine_word})
          || code_word < 0 || code_word > 255 || trim_word < -16 || trim_word > 15
          || gain_word < -64 || gain_word > 63 || fine_word < 0 || fine_word > 15)
        $fatal(1, "case %0d is unreadable or outside the inputs", rows + 1);
      load();

      // COUNT
      ones = 0;
      repeat (CLOCKS) begin
        @(negedge clk);
        if ($isunknown(\bit ))
          $fatal(1, "unknown bit at code %0d trim %0d gain %0d fine %0d", code_word, trim_word, gain_word, fine_word);
        ones += \bit ;
      end
      $display("row %0d %0d %0d %0d %0d", code_word, trim_word, gain_word, fine_word, ones);
      rows++;
      found = $fscanf(file, "%d %d %d %d", code_word, trim_word, gain_word, fine_word);
    end
    close_cases(rows);

    // SUMMARY
    $display("rows = %0d", rows);
    $finish;
  end

endmodule
