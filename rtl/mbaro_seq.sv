// Test-mode sequencer that searches the tail code for the detector flag and shifts the result out.
`timescale 1ns / 1ps

module mbaro_seq #(
    parameter int DWELL = 5  // clocks held at each code
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic [2:0] start_code,
    input  logic       flag,        // asynchronous, from the comparator
    output logic [2:0] code,
    output logic       sdo,
    output logic       done
);

  typedef enum logic [2:0] {
    LOAD,
    SEARCH,
    SHIFT,
    FINISHED,
    IDLE
  } state_t;

  state_t state;
  logic [1:0] flag_meta;
  logic flag_sync;
  logic [2:0] search_code;
  logic [2:0] dwell_count;
  logic [3:0] shift_reg;
  logic [1:0] shift_count;

  // FLAG SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) flag_meta <= 2'b00;
    else flag_meta <= {flag_meta[0], flag};
  end

  assign flag_sync = flag_meta[1];

  // SEARCH AND SHIFT-OUT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= LOAD;
      search_code <= 3'd0;
      dwell_count <= 3'd0;
      shift_reg   <= 4'd0;
      shift_count <= 2'd0;
      sdo         <= 1'b0;
      done        <= 1'b0;
    end else if (!test) begin
      state <= IDLE;
      sdo   <= 1'b0;
      done  <= 1'b0;
    end else begin
      case (state)
        LOAD: begin
          search_code <= start_code;
          dwell_count <= 3'd0;
          state       <= SEARCH;
        end

        SEARCH: begin
          if (dwell_count != 3'(DWELL - 1)) begin
            dwell_count <= dwell_count + 3'd1;
          end else if (flag_sync || search_code == 3'd7) begin
            // The found bit leads, then the code MSB first.
            shift_reg   <= {flag_sync, search_code};
            shift_count <= 2'd0;
            state       <= SHIFT;
          end else begin
            search_code <= search_code + 3'd1;
            dwell_count <= 3'd0;
          end
        end

        SHIFT: begin
          sdo         <= shift_reg[3];
          shift_reg   <= {shift_reg[2:0], 1'b0};
          shift_count <= shift_count + 2'd1;
          if (shift_count == 2'd3) state <= FINISHED;
        end

        FINISHED: begin
          sdo  <= 1'b0;
          done <= 1'b1;
        end

        // A search runs only from a reset released with TEST high.
        default: begin
          sdo  <= 1'b0;
          done <= 1'b0;
        end
      endcase
    end
  end

  // In normal operation, and until a search has loaded its start, the radio sets the tail current directly.
  assign code = (test && (state == SEARCH || state == SHIFT || state == FINISHED)) ? search_code : start_code;

endmodule
