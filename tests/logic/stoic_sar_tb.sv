`timescale 1ns / 1ps

module stoic_sar_tb;

  // set to 1 to check that the bench notices a comparator of the wrong sign
  parameter bit INVERT_MODEL = 1'b0;

  localparam real HALF_PERIOD = 10.0;
  localparam real COMPARATOR_DELAY = 0.3;
  localparam int HOLD_CYCLES = 50;
  localparam int RANDOM_SEARCHES = 2000;
  localparam int RANDOM_SEED = 20261223;
  localparam int BOUNDARY = 16;
  int stale_targets[2] = '{5, 27};
  int range_ends[2] = '{0, 31};

  logic       clk;
  logic       rst_n;
  logic       en;
  logic       track;
  logic       cmp;
  logic [4:0] rcode;
  logic [4:0] code;
  logic       done;
  logic       cmp_en;
  logic       cal_on;

  stoic_sar dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .en     (en),
    .track  (track),
    .cmp    (cmp),
    .rcode  (rcode),
    .code   (code),
    .done   (done),
    .cmp_en (cmp_en),
    .cal_on (cal_on)
  );

  // comparator model
  // The nor2b cell clocks the comparator while clk is low and cmp_en is high,
  // and the SR latch holds the result on cmp. The bit under trial is kept while
  // the replica's trial code is at or below the target, so the search ends on
  // the target. Until the calibration current is on (inputs_valid low) the
  // comparator returns stale_decision instead. With at_random set, a trial at
  // BOUNDARY is answered by boundary_answer, which the bench draws before
  // each search.
  int   target;
  logic inputs_valid;
  logic stale_decision;
  logic at_random;
  logic boundary_answer;
  int   evaluations;
  int   held;
  int   seed;
  logic comparator_clock;

  assign comparator_clock = !clk && cmp_en;

  always @(posedge comparator_clock) begin
    evaluations++;
    if (!inputs_valid)
      cmp <= #(COMPARATOR_DELAY) stale_decision;
    else if (at_random && int'(rcode) == BOUNDARY)
      cmp <= #(COMPARATOR_DELAY) boundary_answer ^ INVERT_MODEL;
    else
      cmp <= #(COMPARATOR_DELAY) (int'(rcode) <= target) ^ INVERT_MODEL;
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

  always @(rcode, code, done, cmp_en, cal_on)
    if (rst_n === 1'b1)
      check($realtime == last_rise,
            $sformatf("output changed away from a rising edge (rcode %b, code %b)", rcode, code));

  // steps of the legs themselves while counting
  logic counting;
  int   leg_steps;

  always @(code)
    if (counting && rst_n === 1'b1)
      leg_steps++;

  // expected state, kept by the bench
  int replica;
  int legs;
  logic finished;

  // leg steps: successive searches agreeing on a direction, the last step's direction
  int agreeing;
  int agreeing_direction;
  int last_step;
  int steps;

  // the same searches with two agreeing searches for every step, for comparison
  int plain_legs;
  int plain_agreeing;
  int plain_direction;
  int plain_steps;

  function automatic int clamp(input int t);
    return t < 0 ? 0 : t > 31 ? 31 : t;
  endfunction

  function automatic int sign(input int value);
    return value > 0 ? 1 : value < 0 ? -1 : 0;
  endfunction

  task automatic forget_steps();
    agreeing = 0;
    agreeing_direction = 0;
    last_step = 0;
  endtask

  // legs after a background search with result r
  task automatic take_result(input int r);
    int direction;
    int needed;
    direction = sign(r - legs);
    if (direction == 0) begin
      agreeing = 0;
    end else begin
      agreeing = (agreeing > 0 && direction == agreeing_direction) ? agreeing + 1 : 1;
      agreeing_direction = direction;
      needed = (last_step == 0 || last_step == direction) ? 2 : 16;
      if (agreeing >= needed) begin
        legs += direction;
        last_step = direction;
        agreeing = 0;
        steps++;
      end
    end

    direction = sign(r - plain_legs);
    if (direction == 0) begin
      plain_agreeing = 0;
    end else begin
      plain_agreeing = (plain_agreeing > 0 && direction == plain_direction) ? plain_agreeing + 1 : 1;
      plain_direction = direction;
      if (plain_agreeing >= 2) begin
        plain_legs += direction;
        plain_agreeing = 0;
        plain_steps++;
      end
    end
  endtask

  // clocking
  task automatic rise();
    #(HALF_PERIOD) clk = 1'b1;
    #1;
  endtask

  task automatic fall();
    #(HALF_PERIOD - 1.0) clk = 1'b0;
  endtask

  task automatic check_outputs(input int expected_rcode, input int expected_code,
                               input logic expected_done, input logic expected_cmp_en,
                               input logic expected_cal_on, input string where);
    check(rcode === 5'(expected_rcode),
          $sformatf("%s: rcode %b, expected %b (target %0d)", where, rcode, 5'(expected_rcode), target));
    check(code === 5'(expected_code),
          $sformatf("%s: code %b, expected %b (target %0d)", where, code, 5'(expected_code), target));
    check(done === expected_done,
          $sformatf("%s: done %b, expected %b (target %0d)", where, done, expected_done, target));
    check(cmp_en === expected_cmp_en,
          $sformatf("%s: cmp_en %b, expected %b (target %0d)", where, cmp_en, expected_cmp_en, target));
    check(cal_on === expected_cal_on,
          $sformatf("%s: cal_on %b, expected %b (target %0d)", where, cal_on, expected_cal_on, target));
  endtask

  // code after the decision on bit b: bits above and at b are the target's, bit b-1 is on trial
  function automatic int expected_after(input int t, input int b);
    int resolved;
    resolved = t & ~((1 << b) - 1);
    return b > 0 ? resolved | (1 << (b - 1)) : resolved;
  endfunction

  // an edge on which nothing may change, with the comparator and calibration off
  task automatic quiet_edge(input string where);
    rise();
    check_outputs(replica, legs, finished, 1'b0, 1'b0, where);
    fall();
  endtask

  task automatic quiet_edges(input int count, input string where);
    for (int i = 0; i < count; i++)
      quiet_edge($sformatf("%s, edge %0d", where, i));
  endtask

  // Edges first to last of a search of target t. Edge 0 accepts the search
  // and raises cal_on, edge 1 puts the first trial on rcode, and edges 2 to 11
  // arm the comparator and decide each bit. A power-up search from reset
  // starts at edge 2.
  task automatic search_edges(input int t, input bit power_up, input int first, input int last,
                              input string name);
    int r;
    int b;
    int expected_rcode;
    int expected_code;
    logic expected_cmp_en;
    logic expected_cal_on;
    string step_name;
    r = clamp(t);
    for (int i = first; i <= last; i++) begin
      expected_code = legs;
      expected_cmp_en = 1'b0;
      expected_cal_on = 1'b1;
      if (i == 0) begin
        expected_rcode = replica;
        step_name = "acceptance";
      end else if (i == 1) begin
        expected_rcode = 16;
        step_name = "first trial";
      end else if (i % 2 == 0) begin
        b = 4 - (i - 2) / 2;
        expected_rcode = b == 4 ? 16 : expected_after(r, b + 1);
        expected_cmp_en = 1'b1;
        step_name = $sformatf("arming for bit %0d", b);
      end else begin
        b = 4 - (i - 3) / 2;
        expected_rcode = expected_after(r, b);
        expected_cal_on = b != 0;
        step_name = $sformatf("decision on bit %0d", b);
      end

      if (i == 11) begin
        if (power_up) begin
          legs = r;
          finished = 1'b1;
          forget_steps();
        end else begin
          take_result(r);
        end
        expected_code = legs;
      end

      rise();
      check_outputs(expected_rcode, expected_code, finished, expected_cmp_en, expected_cal_on,
                    {name, ", ", step_name});
      replica = expected_rcode;
      fall();
    end
  endtask

  // a whole search from its acceptance, with the comparator clocked once a bit
  task automatic full_search(input int t, input bit power_up, input string name);
    int start;
    start = evaluations;
    search_edges(t, power_up, 0, 11, name);
    check(evaluations - start == 5,
          $sformatf("%s: comparator clocked %0d times, expected 5", name, evaluations - start));
  endtask

  // A pulse on track that spans one edge. The synchroniser passes it on the
  // second edge, so the third can accept the search.
  task automatic pulse_track(input string name);
    track = 1'b1;
    quiet_edge({name, ", track high"});
    track = 1'b0;
    quiet_edge({name, ", track low"});
  endtask

  task automatic request_search(input int t, input string name);
    pulse_track(name);
    full_search(t, 1'b0, name);
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    #1;
    replica = 16;
    legs = 16;
    finished = 1'b0;
    forget_steps();
    check_outputs(16, 16, 1'b0, 1'b0, 1'b1, "in reset");
  endtask

  // reset is released in the low half of clk, as the calibration current turns on
  task automatic release_reset();
    inputs_valid = 1'b1;
    #(HALF_PERIOD / 2) rst_n = 1'b1;
  endtask

  // one power-up search from reset release to done
  task automatic power_up_search(input int t, input string name);
    int start;
    target = t;
    start = evaluations;
    release_reset();
    search_edges(t, 1'b1, 2, 11, name);
    check(evaluations - start == 5,
          $sformatf("%s: comparator clocked %0d times, expected 5", name, evaluations - start));
  endtask

  // a power-up search, then a hold with track low
  task automatic search(input int t, input string name);
    power_up_search(t, name);
    quiet_edges(HOLD_CYCLES, {name, ", hold"});
  endtask

  // comparator latch left holding the wrong decision on the first trial
  task automatic spoil_comparator(input int t);
    #(COMPARATOR_DELAY + 0.1);
    cmp = !(16 <= clamp(t));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    failures = 0;
    checks = 0;
    evaluations = 0;
    steps = 0;
    plain_steps = 0;
    last_rise = 0.0;
    inputs_valid = 1'b0;
    stale_decision = 1'b0;
    at_random = 1'b0;
    counting = 1'b0;
    leg_steps = 0;
    boundary_answer = 1'b0;
    target = 0;
    replica = 16;
    legs = 16;
    finished = 1'b0;
    forget_steps();
    clk = 1'b0;
    cmp = 1'b0;
    en = 1'b1;
    track = 1'b0;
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
      quiet_edges(4 * HOLD_CYCLES, $sformatf("range end %0d, long hold", range_ends[i]));
    end

    // tracking from six codes low, then eleven codes high against the last step
    assert_reset();
    search(10, "tracking start");
    target = 16;
    for (int i = 0; i < 14; i++)
      request_search(16, $sformatf("tracking up, search %0d", i));
    check(code === 5'd16, $sformatf("tracking up: code %0d, expected 16", code));
    target = 5;
    for (int i = 0; i < 15; i++)
      request_search(5, $sformatf("tracking down, search %0d", i));
    check(code === 5'd16, $sformatf("tracking down: code %0d moved before 16 searches", code));
    for (int i = 15; i < 40; i++)
      request_search(5, $sformatf("tracking down, search %0d", i));
    check(code === 5'd5, $sformatf("tracking down: code %0d, expected 5", code));

    // saturation with the target beyond either end
    assert_reset();
    search(29, "saturation start, high end");
    target = 40;
    for (int i = 0; i < 12; i++)
      request_search(40, $sformatf("saturation at 31, search %0d", i));
    check(code === 5'd31 && rcode === 5'd31, $sformatf("saturation: code %0d, rcode %0d, expected 31", code, rcode));
    assert_reset();
    search(2, "saturation start, low end");
    target = -9;
    for (int i = 0; i < 12; i++)
      request_search(-9, $sformatf("saturation at 0, search %0d", i));
    check(code === 5'd0 && rcode === 5'd0, $sformatf("saturation: code %0d, rcode %0d, expected 0", code, rcode));

    // track held high through reset is one request after power-up
    assert_reset();
    track = 1'b1;
    power_up_search(19, "track high through reset");
    full_search(19, 1'b0, "track high through reset, served");
    quiet_edges(10, "track still high");
    track = 1'b0;
    quiet_edges(10, "track low again");

    // a track pulse before reset is forgotten
    request_search(19, "before reset");
    track = 1'b1;
    quiet_edge("pulse before reset");
    track = 1'b0;
    quiet_edge("pulse before reset");
    assert_reset();
    search(19, "pulse before reset, power-up");

    // track rising during the power-up search, at every edge
    for (int edge_index = 2; edge_index <= 11; edge_index++) begin
      assert_reset();
      target = 12;
      release_reset();
      search_edges(12, 1'b1, 2, edge_index - 1, "track in power-up");
      track = 1'b1;
      search_edges(12, 1'b1, edge_index, 11, $sformatf("track rising before edge %0d of power-up", edge_index));
      track = 1'b0;
      if (edge_index == 11)
        quiet_edge("track rising before the last edge of power-up");
      full_search(12, 1'b0, $sformatf("request held from edge %0d of power-up", edge_index));
      quiet_edges(5, "one request served");
    end

    // track rising during a background search, at every edge
    assert_reset();
    search(12, "track in tracking");
    target = 14;
    for (int edge_index = 0; edge_index <= 11; edge_index++) begin
      pulse_track("track in tracking");
      search_edges(14, 1'b0, 0, edge_index - 1, "track in tracking");
      track = 1'b1;
      search_edges(14, 1'b0, edge_index, 11, $sformatf("track rising before edge %0d", edge_index));
      track = 1'b0;
      if (edge_index == 11)
        quiet_edge("track rising before the last decision");
      full_search(14, 1'b0, $sformatf("request held from edge %0d", edge_index));
      quiet_edges(5, "track in tracking, one request served");
    end
    check(code === 5'd14, $sformatf("track in tracking: code %0d, expected 14", code));

    // two requests in one search are held as one
    pulse_track("two requests in one search");
    search_edges(14, 1'b0, 0, 2, "two requests in one search");
    track = 1'b1;
    search_edges(14, 1'b0, 3, 4, "two requests in one search");
    track = 1'b0;
    search_edges(14, 1'b0, 5, 6, "two requests in one search");
    track = 1'b1;
    search_edges(14, 1'b0, 7, 8, "two requests in one search");
    track = 1'b0;
    search_edges(14, 1'b0, 9, 11, "two requests in one search");
    full_search(14, 1'b0, "two requests in one search, held");
    quiet_edges(10, "two requests in one search, only one held");

    // rst_n during a background search, at every edge and with clk high or low
    for (int edge_index = 0; edge_index <= 11; edge_index++) begin
      for (int high = 0; high < 2; high++) begin
        assert_reset();
        search(20, "reset in tracking, start");
        target = 26;
        request_search(26, "reset in tracking, up");
        request_search(26, "reset in tracking, up");
        check(code === 5'd21 && last_step == 1, "reset in tracking: no step up before reset");
        pulse_track("reset in tracking");
        search_edges(26, 1'b0, 0, edge_index - 1, "reset in tracking, interrupted");
        rise();
        if (high == 0)
          fall();
        #(HALF_PERIOD / 2 - 1.0);
        assert_reset();
        if (high == 1)
          fall();
        search(18, $sformatf("reset at edge %0d of tracking, clk %s", edge_index, high ? "high" : "low"));

        // the last step is forgotten, so a step down takes two searches
        target = 15;
        request_search(15, "after reset, down");
        request_search(15, "after reset, down");
        check(code === 5'd17, $sformatf("after reset: code %0d, expected 17", code));
      end
    end

    // en low during reset, and raised again before or after the first edge
    assert_reset();
    en = 1'b0;
    assert_reset();
    target = 7;
    release_reset();
    #1 en = 1'b1;
    search_edges(7, 1'b1, 2, 11, "en raised before the first edge");
    en = 1'b0;
    assert_reset();
    release_reset();
    quiet_edges(6, "en low after reset");
    check(cal_on === 1'b0, "cal_on high with en low");
    en = 1'b1;
    full_search(7, 1'b1, "en raised after reset");
    quiet_edges(5, "en raised after reset, done");

    // en low during the power-up search, at every edge
    for (int edge_index = 2; edge_index <= 11; edge_index++) begin
      assert_reset();
      target = 23;
      release_reset();
      search_edges(23, 1'b1, 2, edge_index - 1, "en in power-up");
      en = 1'b0;
      spoil_comparator(23);
      held = evaluations;
      quiet_edges(8, $sformatf("en low from edge %0d of power-up", edge_index));
      check(evaluations == held, "comparator clocked with en low");
      en = 1'b1;
      full_search(23, 1'b1, $sformatf("power-up restarted after en low at edge %0d", edge_index));
      quiet_edges(5, "power-up restarted, done");
    end

    // en low during a restarted power-up search, with a request waiting
    assert_reset();
    target = 4;
    release_reset();
    search_edges(4, 1'b1, 2, 5, "en twice");
    en = 1'b0;
    track = 1'b1;
    quiet_edges(3, "en twice, first low");
    en = 1'b1;
    track = 1'b0;
    search_edges(4, 1'b1, 0, 6, "en twice, first restart");
    en = 1'b0;
    quiet_edges(3, "en twice, second low");
    en = 1'b1;
    full_search(4, 1'b1, "en twice, second restart");
    full_search(4, 1'b0, "en twice, request served");
    quiet_edges(5, "en twice, done");

    // en low during a background search, at every edge
    for (int edge_index = 0; edge_index <= 11; edge_index++) begin
      assert_reset();
      search(9, "en in tracking, start");
      target = 11;
      request_search(11, "en in tracking, first");
      pulse_track("en in tracking");
      search_edges(11, 1'b0, 0, edge_index - 1, "en in tracking, interrupted");
      en = 1'b0;
      spoil_comparator(11);
      held = evaluations;
      quiet_edges(8, $sformatf("en low from edge %0d of tracking", edge_index));
      check(evaluations == held, "comparator clocked with en low");
      check(code === 5'd9, "en in tracking: the interrupted search moved the legs");
      en = 1'b1;
      full_search(11, 1'b0, $sformatf("tracking served again after en low at edge %0d", edge_index));
      check(code === 5'd10, $sformatf("en in tracking: code %0d, expected 10", code));
      quiet_edges(5, "en in tracking, done");
    end

    // en low holds the codes through requests and a moving target
    assert_reset();
    search(25, "en low hold, start");
    target = 28;
    request_search(28, "en low hold");
    en = 1'b0;
    held = evaluations;
    for (int i = 0; i < 5; i++) begin
      target = 3 + 5 * i;
      track = 1'b1;
      quiet_edges(4, "en low, track high");
      track = 1'b0;
      quiet_edges(4, "en low, track low");
    end
    quiet_edges(HOLD_CYCLES, "en low, long hold");
    check(evaluations == held, "comparator clocked with en low");
    check(code === 5'd25 && rcode === 5'd28, "en low: codes moved");
    target = 28;
    en = 1'b1;
    full_search(28, 1'b0, "request made with en low");
    check(code === 5'd26, $sformatf("en low hold: code %0d, expected 26", code));
    quiet_edges(10, "requests made with en low, one served");

    // a comparator that answers at random at a code boundary
    assert_reset();
    at_random = 1'b1;
    seed = RANDOM_SEED;
    boundary_answer = 1'($random(seed) >>> 16);
    search(boundary_answer ? BOUNDARY : BOUNDARY - 1, "random start");
    target = BOUNDARY - 1;
    steps = 0;
    plain_steps = 0;
    plain_legs = legs;
    plain_agreeing = 0;
    plain_direction = 0;
    leg_steps = 0;
    counting = 1'b1;
    for (int i = 0; i < RANDOM_SEARCHES; i++) begin
      boundary_answer = 1'($random(seed) >>> 16);
      request_search(boundary_answer ? BOUNDARY : BOUNDARY - 1, $sformatf("random search %0d", i));
    end
    counting = 1'b0;
    at_random = 1'b0;
    $display("random_searches = %0d", RANDOM_SEARCHES);
    $display("random_steps = %0d", leg_steps);
    $display("two_search_steps = %0d", plain_steps);
    check(leg_steps == steps,
          $sformatf("random comparator: the legs stepped %0d times, expected %0d", leg_steps, steps));
    check(leg_steps >= 1, "random comparator: the legs never stepped");
    check(leg_steps * 10 < plain_steps,
          $sformatf("random comparator: %0d steps, two-search agreement gives %0d", leg_steps, plain_steps));
    check(leg_steps <= 1 + RANDOM_SEARCHES / 16,
          $sformatf("random comparator: %0d steps, more than a reversal every 16 searches", leg_steps));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0 || checks == 0)
      $fatal(1, "stoic_sar bench failed");
    $finish;
  end

endmodule
