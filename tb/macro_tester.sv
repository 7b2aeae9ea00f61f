// Production tester around the sequencer, for the transistor-level macro testbench in ngspice's d_cosim.
`timescale 1ns / 1ps

module macro_tester #(
    parameter int SEARCH_BAND = 3,
    parameter int POWER_NS = 340,  // enable to the band change; the deck records 60 to 160 ns at VTUNE 0.8 V and 260 to 360 ns at 0.2 V
    parameter int HARMONIC_NS = 200,  // band change to the search; the deck records its last 100 ns
    parameter int HOLD_NS = 150,  // static hold at each code; DET settles within 100 ns of a code step
    parameter int STEP_NS = 60,  // settling of one step of the threshold search
    parameter int LOW_CODE = 3,  // the threshold is set between the detector outputs of these two codes
    parameter int MAX_CLOCKS = 60  // search clocks before the tester gives up
) (
    input  logic       flag,
    output logic [7:0] threshold,    // code of the tester's VREF source
    output logic       en,
    output logic [1:0] band,
    output logic [2:0] code,
    output logic       sdo,
    output logic       done,
    output logic [2:0] flag_code,    // first code that flagged in the static sweep
    output logic       flag_seen,    // the static sweep found a flag code
    output logic [2:0] result,       // code shifted out by the sequencer
    output logic       found,        // found bit shifted out by the sequencer
    output logic       early_flag,   // FLAG was high in the first dwell of the search
    output logic       finished      // the tester reached the end of its schedule
);
  logic clk = 0;
  logic rst_n = 0;
  logic test = 0;
  logic [2:0] start_code = 0;

  mbaro_seq sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .test(test),
      .start_code(start_code),
      .flag(flag),
      .code(code),
      .sdo(sdo),
      .done(done)
  );

  always #50 clk = ~clk;

  // Successive approximation of the threshold at which FLAG turns over at the present code.
  task automatic measure_detector(output logic [7:0] level);
    level = 0;
    for (int bit_index = 7; bit_index >= 0; bit_index--) begin
      threshold = level | (8'd1 << bit_index);
      #(STEP_NS);
      if (flag === 1'b1) level = threshold;
    end
  endtask

  initial begin
    logic [3:0] history;
    logic [7:0] low_level, high_level;
    int clocks;

    en = 0;
    threshold = 8'd255;
    band = 2'd3;
    flag_code = 0;
    flag_seen = 0;
    result = 0;
    found = 0;
    early_flag = 0;
    finished = 0;

    // OUTPUT POWER AT CODE 0, BAND 3
    #20 en = 1;

    // SECOND HARMONIC AT CODE 7, BAND 0
    #(POWER_NS);
    band = 2'd0;
    start_code = 3'd7;

    // THRESHOLD BETWEEN THE DETECTOR OUTPUTS OF TWO CODES
    #(HARMONIC_NS);
    band = 2'(SEARCH_BAND);
    start_code = 3'(LOW_CODE);
    #(HOLD_NS);
    measure_detector(low_level);
    start_code = 3'(LOW_CODE + 1);
    #(HOLD_NS);
    measure_detector(high_level);
    threshold = 8'((int'(low_level) + int'(high_level) + 1) / 2);

    // STATIC SWEEP IN NORMAL OPERATION
    for (int value = LOW_CODE; value < 8 && !flag_seen; value++) begin
      start_code = 3'(value);
      #(HOLD_NS);
      if (flag === 1'b1) begin
        flag_code = 3'(value);
        flag_seen = 1;
      end
    end

    // SEARCH FROM TWO CODES BELOW THE FLAG CODE
    // The tank and DET settle at the lower code before the search starts.
    if (flag_seen && flag_code >= 3'd2) begin
      start_code = flag_code - 3'd2;
      repeat (3) @(negedge clk);
      test = 1;
      rst_n = 0;
      @(negedge clk);
      rst_n = 1;
      history = 0;
      clocks = 0;
      while (!done && clocks < MAX_CLOCKS) begin
        @(negedge clk);
        clocks++;
        if (clocks <= 6) early_flag |= (flag === 1'b1);
        if (!done) history = {history[2:0], sdo};
      end
      found  = history[3];
      result = history[2:0];
    end
    finished = 1;
  end
endmodule
