// Modulator, clock and case file of the testbenches that read their inputs from a file.

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;  // starts high so that the first case gets a reset edge
  logic [7:0] code = 8'd0;
  logic [4:0] trim = 5'd0;
  logic [6:0] gain = 7'd0;
  logic [3:0] fine = 4'd0;
  logic       \bit ;

  bitrim_modulator dut (.*);

  always #5 clk = ~clk;

  // CASE FILE
  string  path;
  integer file, found;
  integer code_word, trim_word, gain_word, fine_word;

  task automatic open_cases(input string name);
    if (!$value$plusargs({name, "=%s"}, path)) $fatal(1, "no +%s=FILE given", name);
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
  endtask

  // Icarus gives 0 rather than -1 when only white space is left before the end of the file.
  task automatic close_cases(input integer cases);
    if (found > 0 || !$feof(file)) $fatal(1, "unreadable case after %0d cases", cases);
    if (cases == 0) $fatal(1, "no case in %s", path);
    $fclose(file);
  endtask

  // LOAD UNDER RESET
  task automatic load;
    @(negedge clk);
    rst_n = 1'b0;
    code  = code_word[7:0];
    trim  = trim_word[4:0];
    gain  = gain_word[6:0];
    fine  = fine_word[3:0];
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
  endtask
