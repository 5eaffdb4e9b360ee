// Steps the tuning bank through every code and keeps the code with the largest detector level.

`timescale 1ns / 1ps

module tune_search (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       q,
    output logic [4:0] b,
    output logic       en,
    output logic       rst,
    output logic       take,
    output logic       compare,
    output logic       swap,
    output logic       done,
    output logic       clock_enable
);

  // STEPS OF ONE CODE, ONE CYCLE EACH
  localparam logic [3:0] SET = 4'd0;
  localparam logic [3:0] SETTLE_LAST = 4'd2;
  localparam logic [3:0] RELEASE = 4'd3;
  localparam logic [3:0] COMPARE_FIRST = 4'd4;
  localparam logic [3:0] SWAP = 4'd5;
  localparam logic [3:0] COMPARE_SECOND = 4'd6;
  localparam logic [3:0] TAKE_FIRST = 4'd7;
  localparam logic [3:0] TAKE_LAST = 4'd8;
  localparam logic [3:0] GUARD = 4'd9;
  // the valley node and both hold capacitors settle from power-up in about 120 ns at ss_cold
  localparam logic [3:0] CLEAR_LAST = 4'd15;

  typedef enum logic [1:0] {
    CLEAR,
    SEARCH,
    FINISHED
  } mode_t;

  mode_t      mode;
  logic [3:0] step;
  logic [4:0] code;
  logic [4:0] best;
  logic       q_first;
  logic       compare_window;

  // SEQUENCER
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      mode <= CLEAR;
      step <= 4'd0;
      code <= 5'd0;
      best <= 5'd0;
      q_first <= 1'b0;
      b <= 5'd0;
      en <= 1'b0;
      rst <= 1'b0;
      take <= 1'b0;
      swap <= 1'b0;
      done <= 1'b0;
      clock_enable <= 1'b1;
    end else begin
      case (mode)
        // rst and take together set vdet and vbest to code 0's level
        CLEAR: begin
          en <= 1'b1;
          rst <= 1'b1;
          if (step == CLEAR_LAST) begin
            mode <= SEARCH;
            step <= SET;
            take <= 1'b0;
          end else begin
            step <= step + 4'd1;
            take <= 1'b1;
          end
        end

        SEARCH: begin
          step <= (step == GUARD) ? SET : step + 4'd1;
          case (step)
            SET, 4'd1: rst <= 1'b1;
            SETTLE_LAST: rst <= 1'b0;
            // swap moves on rising edges only, 10 ns or more into the comparator reset, once the pair has emptied
            COMPARE_FIRST: begin
              q_first <= q;
              swap <= 1'b1;
            end
            COMPARE_SECOND: begin
              // vdet above vbest in both orders
              take <= q_first && !q;
              if (q_first && !q) best <= code;
            end
            TAKE_FIRST: swap <= 1'b0;
            TAKE_LAST: take <= 1'b0;
            GUARD: begin
              if (code == 5'd31) begin
                mode <= FINISHED;
                b <= best;
                en <= 1'b0;
                done <= 1'b1;
                clock_enable <= 1'b0;
              end else begin
                code <= code + 5'd1;
                b <= code + 5'd1;
                rst <= 1'b1;
              end
            end
            default: ;
          endcase
        end

        default: ;
      endcase
    end
  end

  // COMPARE CLOCK
  // High in the first half of each compare cycle. The window changes on the
  // falling edge, while the clock is low, so the gated clock does not glitch.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) compare_window <= 1'b0;
    else compare_window <= (mode == SEARCH) && (step == RELEASE || step == SWAP);
  end

  assign compare = compare_window && clk;

endmodule
