// Known-answer test of the macro testbench's tester against a behavioural detector and comparator.
`timescale 1ns / 1ps

module macro_tester_tb;
  int det_base_mv = 200;  // detector output at CODE 0
  int det_step_mv = 20;  // added by each code step
  int stuck = 0;  // 0 normal, 1 FLAG stuck low, 2 FLAG unknown

  logic flag;
  logic [7:0] threshold;
  logic en;
  logic [1:0] band;
  logic [2:0] code, flag_code, result;
  logic sdo, done, flag_seen, found, early_flag, finished;

  macro_tester tester (.*);

  // The tester's VREF source: 150 mV plus 300 mV over 256 steps above VB.
  real threshold_mv, det_mv;
  always @* begin
    threshold_mv = 150.0 + 300.0 * threshold / 256.0;
    det_mv = det_base_mv + det_step_mv * code;
    case (stuck)
      1: flag = 1'b0;
      2: flag = 1'bx;
      default: flag = det_mv > threshold_mv;
    endcase
  end

  initial begin
    void'($value$plusargs("base=%d", det_base_mv));
    void'($value$plusargs("step=%d", det_step_mv));
    void'($value$plusargs("stuck=%d", stuck));
    wait (finished);
    #1;
    $display("threshold_code = %0d", threshold);
    $display("flag_code = %0d", flag_code);
    $display("flag_seen = %0d", flag_seen);
    $display("found = %0d", found);
    $display("result = %0d", result);
    $display("early_flag = %0d", early_flag);
    $display("done = %0d", done);
    $finish;
  end

  initial begin
    #20000;
    $display("timeout");
    $finish;
  end
endmodule
