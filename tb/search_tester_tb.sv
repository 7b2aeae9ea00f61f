// Known-answer test of the search tester against a behavioural tank whose flag code is set for each level.
`timescale 1ns / 1ps

module search_tester_tb;
  int flag_codes[4] = '{0, 1, 4, 8};  // first code that flags at each level, 8 for none

  logic flag;
  logic [1:0] level, band;
  logic [2:0] code;
  logic en, sdo, done, finished;

  search_tester #(.LEVELS(4)) tester (.*);

  always @* flag = en && int'(code) >= flag_codes[level];

  int level1;

  initial begin
    if ($value$plusargs("flag1=%d", level1)) flag_codes[1] = level1;
    wait (finished === 1'b1);
    $display("finished at %0t", $time);
    $finish;
  end

  initial begin
    #200000;
    $display("timeout");
    $finish;
  end
endmodule
