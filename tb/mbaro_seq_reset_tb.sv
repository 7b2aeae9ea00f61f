// Reset test of the sequencer that counts unknown outputs after resets at random clock phases.
`timescale 1ns / 1ps

module mbaro_seq_reset_tb;
  localparam int DWELL = 5;
  localparam int EPISODES = 48;
  localparam int SEED = 20240611;

  logic clk = 0;
  logic rst_n = 0;  // power-on reset, with every register unknown
  logic test = 1;
  logic [2:0] start_code = 3'd2;
  logic flag = 0;
  logic [2:0] code;
  logic sdo;
  logic done;

  int seed = SEED;
  int unknown_outputs = 0;
  int resets = 1;
  int in_search = 0;
  int in_shift = 0;
  int in_finished = 0;
  bit watching = 0;
  bit flag_random = 1;

  mbaro_seq #(.DWELL(DWELL)) dut (.*);

  always #50 clk = ~clk;  // 10 MHz tester clock

  // UNKNOWN OUTPUT MONITOR
  // Outputs are sampled at both clock edges and on every change, from the first rising edge of the power-on reset.
  // The reduction XOR stands in for $isunknown, which Icarus gets wrong on a concatenation.
  task automatic sample(input string when);
    if (watching && (^{code, sdo, done}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 20)
        $display("UNKNOWN %0t (%s): code %b sdo %b done %b rst_n %b", $time, when, code, sdo, done, rst_n);
    end
  endtask

  initial @(posedge clk) watching = 1;
  always @(posedge clk) begin
    #1;
    sample("after rising edge");
  end
  always @(negedge clk) sample("falling edge");
  always @(code, sdo, done) #0 sample("output change");

  // FLAG FROM THE COMPARATOR
  // Changes at random times with no relation to the clock, and is held where an episode asks for it.
  always begin
    #($urandom(seed) % 400 + 3);
    if (flag_random) flag = $urandom(seed) % 2;
  end

  // RESET AT A RANDOM PHASE
  // A pulse may be shorter than a clock period, so it can start and end between two edges.
  task automatic assert_reset(input int phase_ns, input int length_ns);
    string state_name;
    @(posedge clk);
    #(phase_ns);
    state_name = dut.state.name();
    if (state_name == "SEARCH") in_search++;
    if (state_name == "SHIFT") in_shift++;
    if (state_name == "FINISHED") in_finished++;
    rst_n = 0;
    resets++;
    #(length_ns);
    start_code = 3'($urandom(seed));
    test = ($urandom(seed) % 6) != 0;
    rst_n = 1;
  endtask

  int clocks;
  int phase;
  int length;
  int kind;

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // POWER-ON RESET, THEN ON A RISING EDGE AND ON A FALLING EDGE
    #230 rst_n = 1;
    repeat (12) @(posedge clk);
    assert_reset(0, 180);
    repeat (9) @(posedge clk);
    assert_reset(50, 100);
    repeat (7) @(posedge clk);
    assert_reset(99, 1);

    // RANDOM EPISODES
    // Kind 0 holds FLAG low so that the reset lands in a long search, kind 1 holds it high
    // so that it lands in the shift-out, and kind 2 leaves it random over any length.
    for (int episode = 0; episode < EPISODES; episode++) begin
      kind = episode % 3;
      flag_random = kind == 2;
      if (kind == 0) flag = 0;
      if (kind == 1) flag = 1;
      case (kind)
        0: clocks = 2 + $urandom(seed) % 30;
        1: clocks = 1 + DWELL + 1 + $urandom(seed) % 4;
        default: clocks = $urandom(seed) % 60;
      endcase
      repeat (clocks) @(posedge clk);
      if ($urandom(seed) % 8 == 0) start_code = 3'($urandom(seed));
      phase  = $urandom(seed) % 100;
      length = 1 + $urandom(seed) % 250;
      assert_reset(phase, length);
    end
    flag_random = 1;
    repeat (60) @(posedge clk);

    // COVERAGE OF THE RESET PHASES
    $display("resets: %0d, %0d in a search, %0d in a shift-out, %0d after DONE", resets, in_search, in_shift, in_finished);
    $display("unknown outputs seen: %0d", unknown_outputs);
    if (in_search < 4 || in_shift < 4) $fatal(1, "too few resets in a search or a shift-out");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end
endmodule
