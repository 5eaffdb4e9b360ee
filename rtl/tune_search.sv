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
  localparam logic [3:0] CAPTURE_LAST = 4'd4;
  localparam logic [3:0] COMPARE_FIRST = 4'd5;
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
  logic       compare_next;
  logic       compare_window;
  logic       swap_window;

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
            COMPARE_FIRST: q_first <= q;
            COMPARE_SECOND: begin
              // vdet above vbest in both orders
              take <= q_first && !q;
              if (q_first && !q) best <= code;
            end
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

  // COMPARE CLOCK AND SWAP
  // Both change on the falling edge, so the comparator resets in the second
  // half of every cycle and swap settles half a cycle before each compare.
  // swap falls while take joins vbest to vdet, so its crossbar moves no charge
  // between them.
  assign compare_next = (mode == SEARCH) && (step == CAPTURE_LAST || step == COMPARE_FIRST);

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      compare_window <= 1'b0;
      swap_window <= 1'b0;
    end else begin
      compare_window <= compare_next;
      swap_window <= (mode == SEARCH) && (step >= COMPARE_FIRST) && (step <= TAKE_FIRST);
    end
  end

  assign compare = compare_window && clk;
  assign swap = swap_window;

endmodule
