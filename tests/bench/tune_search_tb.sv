// Self-checking testbench of the tuning search around an ideal detector and comparator.

`timescale 1ns / 1ps

module tune_search_tb;

  localparam int CODES = 32;
  localparam int STEPS = 6;
  localparam int CLEAR_CYCLES = 16;
  // the code changes at the start of step 0, the sample line rises at the start of step 1 and falls at the
  // start of step 4, the compare clock rises at the start of step 5
  localparam real CODE_TO_SAMPLE = 20.0;
  localparam real RELEASE_TO_COMPARE = 20.0;

  // DUT AND CLOCK GATE MODEL
  logic       clock = 1'b0;
  logic       reset_n = 1'b1;
  logic       q = 1'b0;
  logic [4:0] b;
  logic       en, sample_a, sample_b, compare, done, clock_enable;
  logic       gate_latch;
  logic       gated_clock;

  always #10 clock = ~clock;

  // dlclkp: latch the enable while the clock is low
  always_latch if (!clock) gate_latch = clock_enable;
  assign gated_clock = clock && gate_latch;

  tune_search dut (
      .clk(gated_clock),
      .reset_n(reset_n),
      .q(q),
      .b(b),
      .en(en),
      .sample_a(sample_a),
      .sample_b(sample_b),
      .compare(compare),
      .done(done),
      .clock_enable(clock_enable)
  );

  // DETECTOR AND COMPARATOR MODEL, LEVELS IN MV
  // a larger level is a stronger code; each hold tracks the code's level while its sample line is high
  real levels[CODES];
  real offset_mv;
  real hold_a = 0.0;
  real hold_b = 0.0;

  always @* begin
    if (sample_a) hold_a = levels[b];
    if (sample_b) hold_b = levels[b];
  end

  // q = 1: hold_b's level beats hold_a's by more than -offset
  always @(posedge compare) q <= #2 (hold_b - hold_a + offset_mv > 0.0);

  // CHECKS
  int failures = 0;
  int unknown_outputs = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %t: %s", $realtime, message);
  endtask

  // Reduce by XOR, since this Icarus returns 1 from $isunknown on a concatenation
  function automatic bit outputs_known();
    return (^{b, en, sample_a, sample_b, compare, done, clock_enable}) !== 1'bx;
  endfunction

  // outputs known at every edge from the first reset on
  logic reset_seen = 1'b0;

  always @(negedge reset_n) reset_seen <= 1'b1;

  always @(clock) begin
    if (reset_seen && !outputs_known()) begin
      unknown_outputs++;
      $display("FAIL %t: unknown output %b", $realtime, {b, en, sample_a, sample_b, compare, done, clock_enable});
    end
  end

  // sample lines against each other and against the hold that carries the best, outside the first clear
  logic clear_over = 1'b0;
  logic model_best_in_b = 1'b0;

  always @(sample_a or sample_b or clear_over or model_best_in_b) begin
    if (clear_over && reset_n) begin
      if (sample_a && sample_b) fail("both sample lines high outside the clear");
      if (model_best_in_b ? sample_b : sample_a)
        fail($sformatf("sample line high on hold_%s, which carries the best", model_best_in_b ? "b" : "a"));
    end
  end

  // compare a full cycle after the last sample line fell, from the first reset on
  realtime sample_fell = -1000.0;

  always @(negedge sample_a or negedge sample_b) sample_fell = $realtime;

  always @(posedge compare) begin
    if (reset_seen && (sample_a || sample_b)) fail("compare while a sample line is high");
    else if (reset_seen && $realtime - sample_fell < RELEASE_TO_COMPARE - 0.001)
      fail($sformatf("compare %0.1f ns after a sample line fell", $realtime - sample_fell));
  end

  // code changes and gated clock edges
  realtime b_moved = 0.0;
  int gated_edges = 0;

  always @(b) b_moved = $realtime;
  always @(posedge gated_clock) gated_edges++;

  // a sample line rises a full cycle after the code changed, once the bank's kick has settled
  always @(posedge sample_a or posedge sample_b) begin
    if (clear_over && reset_n && $realtime - b_moved < CODE_TO_SAMPLE - 0.001)
      fail($sformatf("sample line rises %0.1f ns after the code changed", $realtime - b_moved));
  end

  // sample line of the new code's hold in each step; code 0's sample_b runs on from the clear
  function automatic bit sampling(input int code, input int step);
    return (step >= 1 && step <= 3) || (code == 0 && step == 0);
  endfunction

  task automatic assert_reset(input time settle);
    clear_over = 1'b0;
    reset_n = 1'b0;
    #settle;
    if (!outputs_known()) begin
      unknown_outputs++;
      $display("FAIL %t: unknown output in reset", $realtime);
    end
  endtask

  // EXPECTED SEQUENCE
  // largest_exact: the peak is unique and there is no offset, so the search must end on the largest level
  task automatic run_case(input string name, input real offset, input bit largest_exact);
    real model_a;
    real model_b;
    real best_level;
    realtime code_start;
    int expected_best;
    int cycles;
    int edges;
    bit new_in_b;
    bit model_q;
    bit model_take;
    logic [10:0] final_outputs;

    offset_mv = offset;
    assert_reset(35);
    if (en || sample_a || sample_b || compare || done || b != 5'd0 || !clock_enable)
      fail("outputs active in reset");
    @(negedge clock);
    reset_n = 1'b1;

    // clear: en and both sample lines for 16 cycles, then sample_a falls with sample_b held
    @(posedge clock);
    #5;
    cycles = 0;
    while (!(en && sample_a && sample_b) && cycles < 4) begin
      @(posedge clock);
      #5;
      cycles++;
    end
    if (!(en && sample_a && sample_b)) fail("no clear with en and both sample lines");
    cycles = 0;
    while (sample_a && cycles < 2 * CLEAR_CYCLES) begin
      if (!(en && sample_b && !compare && b == 5'd0)) fail("clear does not hold en, sample_b and code 0");
      @(posedge clock);
      #5;
      cycles++;
    end
    if (cycles != CLEAR_CYCLES) fail($sformatf("clear lasts %0d cycles", cycles));
    if (sample_a || !sample_b || !en) fail("clear does not end into code 0 with sample_b held");
    model_a = levels[0];
    model_b = levels[0];
    model_best_in_b = 1'b0;
    expected_best = 0;
    clear_over = 1'b1;

    for (int code = 0; code < CODES; code++) begin
      new_in_b = !model_best_in_b;
      code_start = $realtime - 5.0;
      if (new_in_b) model_b = levels[code];
      else model_a = levels[code];
      for (int step = 0; step < STEPS; step++) begin
        // first half of the cycle, clock high
        if (b != code) fail($sformatf("code %0d step %0d: b is %0d", code, step, b));
        if (step > 0 && b_moved > code_start) fail($sformatf("code %0d step %0d: b moved within the code", code, step));
        if ((new_in_b ? sample_b : sample_a) != sampling(code, step))
          fail($sformatf("code %0d step %0d: sample_%s %0b", code, step, new_in_b ? "b" : "a", new_in_b ? sample_b : sample_a));
        if (compare != (step == 5)) fail($sformatf("code %0d step %0d: compare %0b", code, step, compare));
        if (!en || done || !clock_enable) fail($sformatf("code %0d step %0d: en, done or clock enable", code, step));
        #10;
        // second half, clock low: the comparator in reset
        if (b != code || b_moved > code_start) fail($sformatf("code %0d step %0d: b moved in the low half", code, step));
        if ((new_in_b ? sample_b : sample_a) != sampling(code, step))
          fail($sformatf("code %0d step %0d: sample line moved in the low half", code, step));
        if (compare) fail($sformatf("code %0d step %0d: compare high with the clock low", code, step));
        // decision 5 ns before the edge that reads q, with both sample lines low
        if (step == STEPS - 1) begin
          model_q = (model_b - model_a + offset > 0.0);
          model_take = model_best_in_b ? !model_q : model_q;
          if (model_take) begin
            expected_best = code;
            model_best_in_b = !model_best_in_b;
          end
        end
        #10;
      end
    end

    // final state, held with the clock stopped
    if (!done || en || sample_a || sample_b || compare || clock_enable) fail("final state");
    if (b != expected_best) fail($sformatf("ends on code %0d, the sequence gives %0d", b, expected_best));
    best_level = levels[0];
    for (int code = 1; code < CODES; code++) if (levels[code] > best_level) best_level = levels[code];
    if (levels[b] < best_level - (offset < 0.0 ? -offset : offset) - 1e-9)
      fail($sformatf("ends %0.2f mV below the largest level", best_level - levels[b]));
    if (largest_exact && levels[b] != best_level) fail("does not end on the largest level");
    final_outputs = {b, en, sample_a, sample_b, compare, done, clock_enable};
    edges = gated_edges;
    for (int half = 0; half < 20; half++) begin
      #10;
      if ({b, en, sample_a, sample_b, compare, done, clock_enable} !== final_outputs) fail("outputs move after done");
    end
    if (gated_clock || gated_edges != edges) fail("gated clock runs after done");
    $display("%s: offset %0.1f mV, ends on code %0d (level %0.2f mV, largest %0.2f mV)", name, offset, b, levels[b],
             best_level);
  endtask

  // LEVEL TABLES
  // detector level of a resonance, in mV, peaking at code peak
  task automatic resonance(input real peak, input real width);
    for (int code = 0; code < CODES; code++)
      levels[code] = 60.0 + 90.0 / (1.0 + ((code - peak) / width) * ((code - peak) / width));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);
    #1;
    resonance(19.0, 4.0);
    run_case("peak 19", 0.0, 1);
    resonance(0.0, 3.0);
    run_case("peak 0", 0.0, 1);
    resonance(31.0, 3.0);
    run_case("peak 31", 0.0, 1);
    resonance(12.4, 6.0);
    run_case("peak 12.4, offset +5 mV", 5.0, 0);
    run_case("peak 12.4, offset -5 mV", -5.0, 0);
    for (int code = 0; code < CODES; code++) levels[code] = 100.0;
    run_case("flat", 0.0, 0);

    // reset in the middle of a search
    resonance(7.0, 4.0);
    assert_reset(1);
    #500;
    reset_n = 1'b1;
    #2000;
    if (done || !en) fail("no search running before the reset");
    run_case("peak 7 after a reset mid-search", 0.0, 1);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    // exit cleanly with the counts printed, so that a planted fault reads as a failed figure
    $finish;
  end

endmodule
