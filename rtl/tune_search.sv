// Steps the tuning bank through every code and keeps the code with the largest detector level.

`timescale 1ns / 1ps

module tune_search (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       q,
    output logic [4:0] b,
    output logic       en,
    output logic       sample_a,
    output logic       sample_b,
    output logic       compare,
    output logic       done,
    output logic       clock_enable
);

  // STEPS OF ONE CODE, ONE CYCLE EACH
  // The bank settles for one cycle before the sample: a hold released 60 ns after a change of all five
  // bits reads up to 9 mV strong, and one released 80 ns after reads within 2.2 mV, on the weak side.
  localparam logic [3:0] SETTLE = 4'd0;
  localparam logic [3:0] SAMPLE_LAST = 4'd3;
  localparam logic [3:0] RELEASE = 4'd4;
  localparam logic [3:0] DECIDE = 4'd5;
  // the valley node and both hold capacitors settle from power-up in about 120 ns at ss_cold
  localparam logic [3:0] CLEAR_LAST = 4'd15;
  localparam logic [4:0] CODE_LAST = 5'd31;

  typedef enum logic [1:0] {
    IDLE,
    CLEAR,
    SEARCH,
    FINISHED
  } mode_t;

  mode_t      mode;
  logic [3:0] step;
  logic [4:0] code;
  logic [4:0] best;
  logic       best_in_b;
  logic       take;
  logic       best_in_b_next;
  logic       compare_window;

  // TAKE DECISION
  // inp = hold_a, inn = hold_b and the valley falls as the tone grows, so q = 1: hold_b is stronger
  assign take = best_in_b ? !q : q;
  assign best_in_b_next = take ? !best_in_b : best_in_b;

  // SEQUENCER
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      mode <= IDLE;
      step <= 4'd0;
      code <= 5'd0;
      best <= 5'd0;
      best_in_b <= 1'b0;
      b <= 5'd0;
      en <= 1'b0;
      sample_a <= 1'b0;
      sample_b <= 1'b0;
      done <= 1'b0;
      clock_enable <= 1'b1;
    end else begin
      case (mode)
        // both sample lines together reset the detector's gates, and both holds take code 0's level
        IDLE: begin
          mode <= CLEAR;
          step <= 4'd0;
          en <= 1'b1;
          sample_a <= 1'b1;
          sample_b <= 1'b1;
        end

        // hold_a keeps code 0 as the best; sample_b stays high into code 0's sample window
        CLEAR: begin
          if (step == CLEAR_LAST) begin
            mode <= SEARCH;
            step <= SETTLE;
            sample_a <= 1'b0;
          end else begin
            step <= step + 4'd1;
          end
        end

        SEARCH: begin
          case (step)
            // sample into the hold that does not carry the best
            SETTLE: begin
              step <= step + 4'd1;
              sample_a <= best_in_b;
              sample_b <= !best_in_b;
            end
            // release the hold one full cycle before the compare
            SAMPLE_LAST: begin
              step <= RELEASE;
              sample_a <= 1'b0;
              sample_b <= 1'b0;
            end
            DECIDE: begin
              step <= SETTLE;
              best_in_b <= best_in_b_next;
              if (take) best <= code;
              if (code == CODE_LAST) begin
                mode <= FINISHED;
                b <= take ? code : best;
                en <= 1'b0;
                done <= 1'b1;
                clock_enable <= 1'b0;
              end else begin
                code <= code + 5'd1;
                b <= code + 5'd1;
              end
            end
            default: step <= step + 4'd1;
          endcase
        end

        default: ;
      endcase
    end
  end

  // COMPARE CLOCK
  // High in the first half of the decide cycle. The window changes on the
  // falling edge, while the clock is low, so the gated clock does not glitch.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) compare_window <= 1'b0;
    else compare_window <= (mode == SEARCH) && (step == RELEASE);
  end

  assign compare = compare_window && clk;

endmodule
