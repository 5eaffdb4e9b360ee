// Self-checking testbench of the tuning search around an ideal detector and comparator.

`timescale 1ns / 1ps

module tune_search_tb;

  localparam int CODES = 32;
  localparam int STEPS = 10;
  localparam int CASES = 7;

  // DUT AND CLOCK GATE MODEL
  logic       clock = 1'b0;
  logic       reset_n = 1'b1;
  logic       q = 1'b0;
  logic [4:0] b;
  logic       en, rst, take, compare, swap, done, clock_enable;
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
      .rst(rst),
      .take(take),
      .compare(compare),
      .swap(swap),
      .done(done),
      .clock_enable(clock_enable)
  );

  // DETECTOR AND COMPARATOR MODEL, LEVELS IN MV
  real levels[CODES];
  real offset_mv;
  real vdet;
  real vbest;

  always @* begin
    if (rst) vdet = 0.0;
    else vdet = levels[b];
    if (take) vbest = vdet;
  end

  always @(posedge compare) begin
    if (!swap) q <= #2 (vdet - vbest + offset_mv > 0.0);
    else q <= #2 (vbest - vdet + offset_mv > 0.0);
  end

  // CHECKS
  int failures = 0;
  int unknown_outputs = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %t: %s", $realtime, message);
  endtask

  // Reduce by XOR, since this Icarus returns 1 from $isunknown on a concatenation
  function automatic bit outputs_known();
    return (^{b, en, rst, take, compare, swap, done, clock_enable}) !== 1'bx;
  endfunction

  // outputs known at every edge from the first reset on
  logic reset_seen = 1'b0;

  always @(negedge reset_n) reset_seen <= 1'b1;

  always @(clock) begin
    if (reset_seen && !outputs_known()) begin
      unknown_outputs++;
      $display("FAIL %t: unknown output %b", $realtime, {b, en, rst, take, compare, swap, done, clock_enable});
    end
  end

  // take against rst and code changes, outside the first clear
  logic       clear_over = 1'b0;
  logic [4:0] b_last = 5'd0;
  logic       take_last = 1'b0;

  always @(posedge clock) begin
    if (clear_over && take && rst) fail("take overlaps rst");
    if (clear_over && reset_n && b != b_last && (take || take_last)) fail("take overlaps a code change");
    b_last <= b;
    take_last <= take;
  end

  // swap against the compare clock, from the first reset on: swap moves only
  // after the comparator has been in reset for half a cycle, and settles for half
  // a cycle before the next compare
  realtime compare_fell = 0.0;
  realtime swap_moved = 0.0;

  always @(negedge compare) compare_fell = $realtime;

  always @(swap) begin
    if (reset_seen && reset_n && (compare || $realtime - compare_fell < 10.0))
      fail($sformatf("swap moves %0.1f ns after the compare clock fell", compare ? 0.0 : $realtime - compare_fell));
    swap_moved = $realtime;
  end

  always @(posedge compare) begin
    if (reset_seen && $realtime - swap_moved < 10.0)
      fail($sformatf("compare %0.1f ns after swap moved", $realtime - swap_moved));
  end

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
  task automatic run_case(input string name, input real offset, input int tolerance_codes);
    real best_level;
    real held;
    int expected_best;
    int steps;
    bit expected_take;
    bit first;
    bit second;

    offset_mv = offset;
    assert_reset(35);
    if (en || rst || take || compare || done) fail("outputs active in reset");
    @(negedge clock);
    reset_n = 1'b1;

    // clear: rst and take together, then take falls with rst still high
    @(posedge clock);
    #5;
    steps = 0;
    while (!(rst && take) && steps < 4) begin
      @(posedge clock);
      #5;
      steps++;
    end
    if (!(rst && take && en)) fail("no clear with rst and take");
    steps = 0;
    while (take && steps < 20) begin
      @(posedge clock);
      #5;
      steps++;
    end
    if (take || !rst) fail("clear does not end into code 0 with rst held");
    clear_over = 1'b1;

    held = 0.0;
    expected_best = 0;
    for (int code = 0; code < CODES; code++) begin
      first = (levels[code] - held + offset > 0.0);
      second = (held - levels[code] + offset > 0.0);
      expected_take = first && !second;
      for (int step = 0; step < STEPS; step++) begin
        // first half of the cycle, clock high
        if (b != code) fail($sformatf("code %0d step %0d: b is %0d", code, step, b));
        if (rst != (step <= 2)) fail($sformatf("code %0d step %0d: rst %0b", code, step, rst));
        if (take != (expected_take && (step == 7 || step == 8)))
          fail($sformatf("code %0d step %0d: take %0b", code, step, take));
        if (compare != (step == 4 || step == 6)) fail($sformatf("code %0d step %0d: compare %0b", code, step, compare));
        if (swap != (step >= 5 && step <= 7)) fail($sformatf("code %0d step %0d: swap %0b", code, step, swap));
        if (!en || done || !clock_enable) fail($sformatf("code %0d step %0d: en, done or clock enable", code, step));
        #10;
        // second half, clock low: the comparator in reset
        if (compare) fail($sformatf("code %0d step %0d: compare high with the clock low", code, step));
        if (swap != (step >= 5 && step <= 7)) fail($sformatf("code %0d step %0d: swap %0b in the low half", code, step, swap));
        #10;
      end
      if (expected_take) begin
        held = levels[code];
        expected_best = code;
      end
    end

    // final state, held with the clock stopped
    if (!done || en || rst || take || compare || clock_enable) fail("final state");
    if (b != expected_best) fail($sformatf("ends on code %0d, the sequence gives %0d", b, expected_best));
    best_level = levels[0];
    for (int code = 1; code < CODES; code++) if (levels[code] > best_level) best_level = levels[code];
    if (levels[b] < best_level - (offset < 0.0 ? -offset : offset) - 1e-9)
      fail($sformatf("ends %0.2f mV below the largest level", best_level - levels[b]));
    if (tolerance_codes == 0 && levels[b] != best_level) fail("does not end on the largest level");
    #200;
    if (gated_clock || !done || b != expected_best) fail("state or clock moves after done");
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
    run_case("peak 19", 0.0, 0);
    resonance(0.0, 3.0);
    run_case("peak 0", 0.0, 0);
    resonance(31.0, 3.0);
    run_case("peak 31", 0.0, 0);
    resonance(12.4, 6.0);
    run_case("peak 12.4, offset +5 mV", 5.0, 1);
    run_case("peak 12.4, offset -5 mV", -5.0, 1);
    for (int code = 0; code < CODES; code++) levels[code] = 100.0;
    run_case("flat", 0.0, 1);

    // reset in the middle of a search
    resonance(7.0, 4.0);
    assert_reset(1);
    #500;
    reset_n = 1'b1;
    #3000;
    run_case("peak 7 after a reset mid-search", 0.0, 0);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    // exit cleanly with the counts printed, so that a planted fault reads as a failed figure
    $finish;
  end

endmodule
