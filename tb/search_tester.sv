// Production tester that runs the sequencer's search from every start code at each threshold level, for the model bench in ngspice's d_cosim.
`timescale 1ns / 1ps

module search_tester #(
    parameter int LEVELS = 3,  // threshold levels, set in the deck's VREF source
    parameter int SEARCH_BAND = 3,
    parameter int SETTLE_NS = 300,  // the tank settles at the start code before reset is released
    parameter int MAX_CLOCKS = 60  // search clocks before the tester gives up on a case
) (
    input  logic       flag,
    output logic [1:0] level,     // threshold level of the case
    output logic       en,
    output logic [1:0] band,
    output logic [2:0] code,
    output logic       sdo,
    output logic       done,
    output logic       finished  // the tester reached the end of its schedule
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

  initial begin
    logic [3:0] history;
    int clocks;

    en = 0;
    band = 2'(SEARCH_BAND);
    level = 0;
    finished = 0;
    #20 en = 1;

    // EVERY LEVEL AND START CODE
    for (int level_index = 0; level_index < LEVELS; level_index++) begin
      for (int start = 0; start < 8; start++) begin
        @(negedge clk);
        test = 0;
        rst_n = 0;
        level = 2'(level_index);
        start_code = 3'(start);
        #(SETTLE_NS);

        @(negedge clk);
        test  = 1;
        rst_n = 1;
        history = 0;
        clocks = 0;
        while (!done && clocks < MAX_CLOCKS) begin
          @(negedge clk);
          clocks++;
          if (!done) history = {history[2:0], sdo};
        end
        $display("search level=%0d start=%0d done=%0d found=%0d code=%0d clocks=%0d at=%0t", level_index, start,
                 done, history[3], history[2:0], clocks, $time);
      end
    end
    finished = 1;
  end
endmodule
