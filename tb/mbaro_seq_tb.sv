// Self-checking testbench of the sequencer around a behavioural tank, detector and comparator.
`timescale 1ns / 1ps

module tank_model (
    input  logic [2:0] code,
    output logic       flag
);
  int flag_code = 8;  // first code whose settled amplitude trips the flag, 8 for none
  real latency_ns = 150.0;  // code step to settled flag
  bit overshoot = 0;  // envelope overshoot flags the code below the flag code early
  bit chatter = 0;  // flag toggles near the threshold before it settles
  real chatter_ns = 200.0;

  realtime changed_at = 0;
  logic previous_level = 0;
  logic [2:0] last_code = 0;

  function automatic logic settled(input logic [2:0] value);
    return int'(value) >= flag_code;
  endfunction

  always @(code) begin
    previous_level = settled(last_code);
    last_code      = code;
    changed_at     = $realtime;
  end

  initial flag = 0;

  real age;
  logic near;

  always #1 begin
    age  = $realtime - changed_at;
    near = int'(code) == flag_code || int'(code) == flag_code - 1;
    if (chatter && near && age < chatter_ns) flag = int'($floor(age / 15.0)) % 2;
    else if (overshoot && int'(code) == flag_code - 1 && age < 60.0) flag = 1;
    else if (age < latency_ns) flag = previous_level;
    else flag = settled(code);
  end
endmodule

module mbaro_seq_tb;
  localparam int DWELL = 5;
  localparam int MAX_CLOCKS = 200;

  logic clk = 0;
  logic rst_n = 0;
  logic test = 0;
  logic [2:0] start_code = 0;
  logic flag;
  logic [2:0] code;
  logic sdo;
  logic done;

  int failures = 0;
  int checks = 0;

  mbaro_seq #(.DWELL(DWELL)) dut (.*);
  tank_model tank (.code(code), .flag(flag));

  always #50 clk = ~clk;  // 10 MHz tester clock

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t ns: %s", $time, what);
    end
  endtask

  // TESTER READ-OUT
  // SDO is sampled on falling edges; the four samples before DONE are the found bit and the code.
  task automatic run_search(input logic [2:0] start, output bit found, output logic [2:0] result, output bit finished);
    logic [3:0] history = 0;
    int clocks = 0;
    finished = 0;
    rst_n = 0;
    test = 1;
    start_code = start;
    repeat (3) @(negedge clk);
    rst_n = 1;
    while (clocks < MAX_CLOCKS && !finished) begin
      @(negedge clk);
      clocks++;
      if (done) finished = 1;
      else history = {history[2:0], sdo};
    end
    found  = history[3];
    result = history[2:0];
  endtask

  function automatic int expected_code(input int start, input int flag_at);
    return start >= flag_at ? start : (flag_at <= 7 ? flag_at : 7);
  endfunction

  task automatic scenario(input int start, input int flag_at, input string label);
    bit found, finished;
    logic [2:0] result;
    tank.flag_code = flag_at;
    run_search(3'(start), found, result, finished);
    check(finished, $sformatf("%s: DONE never rose (start %0d, flag at %0d)", label, start, flag_at));
    check(found == (flag_at <= 7), $sformatf("%s: found bit %0d (start %0d, flag at %0d)", label, found, start, flag_at));
    check(result == 3'(expected_code(start, flag_at)),
          $sformatf("%s: shifted out %0d, expected %0d (start %0d, flag at %0d)", label, result, expected_code(start, flag_at),
                    start, flag_at));
    check(code == result, $sformatf("%s: CODE %0d after DONE differs from the shifted code %0d", label, code, result));
    check((^{code, sdo, done}) !== 1'bx, $sformatf("%s: unknown output after the search (%b %b %b)", label, code, sdo, done));
  endtask

  initial begin
    // NORMAL OPERATION: CODE FOLLOWS START_CODE
    test = 0;
    rst_n = 0;
    #20 rst_n = 1;
    for (int value = 0; value < 8; value++) begin
      start_code = 3'(value);
      #7;
      check(code == 3'(value), $sformatf("TEST low: CODE %0d does not follow START_CODE %0d", code, value));
      @(negedge clk);
      check(!done && !sdo, "TEST low: DONE or SDO asserted");
    end

    // EVERY START CODE AGAINST EVERY FLAG CODE
    // Flag code 8 is a tank that never trips, and a flag at or below the start is found at the start.
    for (int start = 0; start < 8; start++) for (int flag_at = 0; flag_at <= 8; flag_at++) scenario(start, flag_at, "grid");

    // LATE FLAG
    tank.latency_ns = 250.0;
    scenario(1, 4, "late flag");
    scenario(5, 6, "late flag");
    tank.latency_ns = 150.0;

    // ENVELOPE OVERSHOOT ONE CODE EARLY
    tank.overshoot = 1;
    scenario(2, 4, "overshoot");
    scenario(0, 7, "overshoot");
    tank.overshoot = 0;

    // CHATTERING FLAG
    tank.chatter = 1;
    scenario(2, 4, "chatter");
    scenario(3, 3, "chatter at start");
    scenario(6, 8, "chatter, no flag");
    tank.chatter = 0;

    // RESET IN THE MIDDLE OF A SEARCH
    tank.flag_code = 6;
    test = 1;
    start_code = 1;
    rst_n = 0;
    repeat (2) @(negedge clk);
    rst_n = 1;
    repeat (2 * DWELL + 2) @(negedge clk);
    check(code == 3'd3, $sformatf("mid-search: CODE %0d, expected 3 after two dwells", code));
    rst_n = 0;
    #3;
    check(!done && !sdo, "reset: DONE or SDO asserted");
    check(code == 3'd1, $sformatf("reset: CODE %0d, expected START_CODE 1", code));
    scenario(4, 6, "after reset mid-search");

    // TEST DROPPED AFTER A SEARCH
    test = 0;
    start_code = 2;
    #7;
    check(code == 3'd2, $sformatf("TEST dropped: CODE %0d does not follow START_CODE 2", code));
    @(negedge clk);
    @(negedge clk);
    check(!done, "TEST dropped: DONE still high");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
