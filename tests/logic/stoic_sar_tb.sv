`timescale 1ns / 1ps

module stoic_sar_tb;

  // set to 1 to check that the bench notices a comparator of the wrong sign
  parameter bit INVERT_MODEL = 1'b0;

  localparam real HALF_PERIOD = 10.0;
  localparam real COMPARATOR_DELAY = 0.3;
  localparam int HOLD_CYCLES = 50;
  int stale_targets[2] = '{5, 27};
  int range_ends[2] = '{0, 31};

  logic       clk;
  logic       rst_n;
  logic       cmp;
  logic [4:0] code;
  logic       done;
  logic       cmp_en;

  stoic_sar dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .cmp    (cmp),
    .code   (code),
    .done   (done),
    .cmp_en (cmp_en)
  );

  // comparator model
  // The nor2b cell clocks the comparator while clk is low and cmp_en is high,
  // and the SR latch holds the result on cmp. The bit under trial is kept while
  // the trial code is at or below the target, so the search ends on the target.
  // Until the calibration current is on (inputs_valid low) the comparator
  // returns stale_decision instead.
  int   target;
  logic inputs_valid;
  logic stale_decision;
  int   evaluations;
  int   held;
  logic comparator_clock;

  assign comparator_clock = !clk && cmp_en;

  always @(posedge comparator_clock) begin
    evaluations++;
    if (inputs_valid)
      cmp <= #(COMPARATOR_DELAY) (int'(code) <= target) ^ INVERT_MODEL;
    else
      cmp <= #(COMPARATOR_DELAY) stale_decision;
  end

  // bookkeeping
  int failures;
  int checks;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  // outputs may change only on a rising clk edge or while reset is asserted
  realtime last_rise;

  always @(posedge clk)
    last_rise = $realtime;

  always @(code, done, cmp_en)
    if (rst_n === 1'b1)
      check($realtime == last_rise,
            $sformatf("output changed away from a rising edge (code %b)", code));

  // clocking
  task automatic rise();
    #(HALF_PERIOD) clk = 1'b1;
    #1;
  endtask

  task automatic fall();
    #(HALF_PERIOD - 1.0) clk = 1'b0;
  endtask

  task automatic check_outputs(input logic [4:0] expected_code, input logic expected_done,
                               input logic expected_cmp_en, input string where);
    check(code === expected_code,
          $sformatf("%s: code %b, expected %b (target %0d)", where, code, expected_code, target));
    check(done === expected_done,
          $sformatf("%s: done %b, expected %b (target %0d)", where, done, expected_done, target));
    check(cmp_en === expected_cmp_en,
          $sformatf("%s: cmp_en %b, expected %b (target %0d)", where, cmp_en, expected_cmp_en, target));
  endtask

  // code after the decision on bit b: bits above and at b are the target's, bit b-1 is on trial
  function automatic logic [4:0] expected_after(input int t, input int b);
    logic [4:0] resolved;
    resolved = 5'(t) & ~5'((1 << b) - 1);
    return b > 0 ? resolved | 5'(1 << (b - 1)) : resolved;
  endfunction

  task automatic assert_reset();
    rst_n = 1'b0;
    #1;
    check_outputs(5'b10000, 1'b0, 1'b0, "in reset");
  endtask

  // reset is released in the low half of clk, as the calibration current turns on
  task automatic release_reset();
    inputs_valid = 1'b1;
    #(HALF_PERIOD / 2) rst_n = 1'b1;
  endtask

  // one search from reset release to done, checked after every rising edge
  task automatic search(input int t, input string name);
    int start;
    target = t;
    start = evaluations;

    release_reset();

    rise();
    check_outputs(5'b10000, 1'b0, 1'b1, {name, ", arming edge"});
    fall();

    // each later trial: a settling cycle with the comparator idle, then its decision
    for (int b = 4; b >= 0; b--) begin
      rise();
      check_outputs(expected_after(t, b), b == 0, 1'b0,
                    $sformatf("%s, decision on bit %0d", name, b));
      fall();
      if (b > 0) begin
        rise();
        check_outputs(expected_after(t, b), 1'b0, 1'b1,
                      $sformatf("%s, settling before bit %0d", name, b - 1));
        fall();
      end
    end

    for (int i = 0; i < HOLD_CYCLES; i++) begin
      rise();
      check_outputs(5'(t), 1'b1, 1'b0, $sformatf("%s, hold cycle %0d", name, i));
      fall();
    end

    check(evaluations - start == 5,
          $sformatf("%s: comparator clocked %0d times, expected 5", name, evaluations - start));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    failures = 0;
    checks = 0;
    evaluations = 0;
    last_rise = 0.0;
    inputs_valid = 1'b0;
    stale_decision = 1'b0;
    target = 0;
    clk = 1'b0;
    cmp = 1'b0;
    rst_n = 1'b1;
    #1;

    // every target, each search started by a new reset pulse
    for (int t = 0; t < 32; t++) begin
      assert_reset();
      search(t, $sformatf("target %0d", t));
    end

    // reset in the middle of a search, with clk high and with clk low
    for (int edges = 1; edges <= 10; edges++) begin
      for (int high = 0; high < 2; high++) begin
        assert_reset();
        target = 21;
        release_reset();
        for (int i = 0; i < edges; i++) begin
          rise();
          if (i < edges - 1 || high == 0)
            fall();
        end
        #(HALF_PERIOD / 2 - 1.0);
        assert_reset();
        if (high == 1)
          fall();
        search(10, $sformatf("restart after %0d edges, clk %s", edges, high ? "high" : "low"));
      end
    end

    // stale decision: the comparator latch holds a wrong MSB decision through reset
    foreach (stale_targets[i]) begin
      clk = 1'b0;
      assert_reset();
      inputs_valid = 1'b0;
      stale_decision = !(16 <= stale_targets[i]);
      cmp = stale_decision;
      held = evaluations;
      repeat (10) begin
        rise();
        fall();
      end
      check(evaluations == held,
            $sformatf("comparator clocked %0d times while reset was asserted", evaluations - held));
      check(cmp === stale_decision, "comparator decision changed while reset was asserted");
      search(stale_targets[i], $sformatf("stale decision, target %0d", stale_targets[i]));
    end

    // range ends stay pinned
    foreach (range_ends[i]) begin
      assert_reset();
      search(range_ends[i], $sformatf("range end %0d", range_ends[i]));
      repeat (4 * HOLD_CYCLES) begin
        rise();
        check_outputs(5'(range_ends[i]), 1'b1, 1'b0, $sformatf("range end %0d, long hold", range_ends[i]));
        fall();
      end
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0 || checks == 0)
      $fatal(1, "stoic_sar bench failed");
    $finish;
  end

endmodule
