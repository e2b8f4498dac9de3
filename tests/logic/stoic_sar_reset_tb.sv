`timescale 1ns / 1ps

module stoic_sar_reset_tb;

  localparam real HALF_PERIOD = 10.0;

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

  int unknown_outputs;
  int samples;

  // Icarus 13 reports $isunknown of a concatenation as true even when every
  // bit is known, so the outputs are copied into one vector first.
  task automatic sample(input string where);
    logic [6:0] outputs;
    outputs = {code, done, cmp_en};
    samples++;
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      if (unknown_outputs <= 20)
        $display("unknown output at %t (%s): code %b done %b cmp_en %b",
                 $realtime, where, code, done, cmp_en);
    end
  endtask

  // full cycles with cmp from a fixed pseudo-random pattern, sampled in both halves
  task automatic run_cycles(input int count, inout logic [7:0] pattern);
    repeat (count) begin
      #(HALF_PERIOD) clk = 1'b1;
      #1 sample("clk high");
      #(HALF_PERIOD - 1.0) clk = 1'b0;
      pattern = {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
      cmp = pattern[0];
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
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #1 sample("reset, clk low");

    // clock running while reset is held
    run_cycles(3, pattern);

    // release and search to the end, then hold
    #(HALF_PERIOD / 2) rst_n = 1'b1;
    #1 sample("reset released");
    run_cycles(20, pattern);

    // second reset in the middle of a search
    #(HALF_PERIOD / 2) rst_n = 1'b0;
    #1 sample("second reset");
    #(HALF_PERIOD / 2) rst_n = 1'b1;
    run_cycles(3, pattern);
    #(HALF_PERIOD / 2) rst_n = 1'b0;
    #1 sample("reset mid-search");
    #(HALF_PERIOD / 2) rst_n = 1'b1;
    run_cycles(20, pattern);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0 || samples == 0)
      $fatal(1, "stoic_sar reset test failed");
    $finish;
  end

endmodule
