`timescale 1ns / 1ps

module stoic_sar_reset_tb;

  localparam real HALF_PERIOD = 10.0;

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

  int unknown_outputs;
  int samples;

  // Icarus 13 reports $isunknown of a concatenation as true even when every
  // bit is known, so the outputs are copied into one vector first.
  task automatic sample(input string where);
    logic [12:0] outputs;
    outputs = {rcode, code, done, cmp_en, cal_on};
    samples++;
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      if (unknown_outputs <= 20)
        $display("unknown output at %t (%s): rcode %b code %b done %b cmp_en %b cal_on %b",
                 $realtime, where, rcode, code, done, cmp_en, cal_on);
    end
  endtask

  // Full cycles with cmp and track from a fixed pseudo-random pattern, sampled
  // in both halves. With free_en set, en follows the pattern too and is low a
  // quarter of the time.
  task automatic run_cycles(input int count, input bit free_en, inout logic [7:0] pattern);
    repeat (count) begin
      #(HALF_PERIOD) clk = 1'b1;
      #1 sample("clk high");
      #(HALF_PERIOD - 1.0) clk = 1'b0;
      pattern = {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
      cmp = pattern[0];
      track = pattern[2];
      en = free_en ? pattern[4] | pattern[6] : 1'b1;
      #1 sample("clk low");
    end
  endtask

  initial begin
    logic [7:0] pattern;
    $timeformat(-9, 1, " ns", 0);
    unknown_outputs = 0;
    samples = 0;
    pattern = 8'hA5;

    // inputs driven, then reset asserted with clk parked low
    clk = 1'b0;
    cmp = 1'b0;
    en = 1'b1;
    track = 1'b0;
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #1 sample("reset, clk low");

    // clock running while reset is held
    run_cycles(3, 1'b0, pattern);

    // release and search to the end, then background searches
    #(HALF_PERIOD / 2) rst_n = 1'b1;
    #1 sample("reset released");
    run_cycles(60, 1'b0, pattern);

    // second reset in the middle of a search
    #(HALF_PERIOD / 2) rst_n = 1'b0;
    #1 sample("second reset");
    #(HALF_PERIOD / 2) rst_n = 1'b1;
    run_cycles(3, 1'b0, pattern);
    #(HALF_PERIOD / 2) rst_n = 1'b0;
    #1 sample("reset mid-search");
    #(HALF_PERIOD / 2) rst_n = 1'b1;
    run_cycles(20, 1'b0, pattern);

    // en and track held through reset, then en moving as well
    en = 1'b0;
    track = 1'b1;
    #(HALF_PERIOD / 2) rst_n = 1'b0;
    #1 sample("reset with en low and track high");
    #(HALF_PERIOD / 2) rst_n = 1'b1;
    run_cycles(200, 1'b1, pattern);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0 || samples == 0)
      $fatal(1, "stoic_sar reset test failed");
    $finish;
  end

endmodule
