`timescale 1ns / 1ps

module stoic_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       done,
  output logic       cmp_en
);

  // one-hot bit under trial
  logic [4:0] trial;

  // cmp_en must reset low. The comparator holds whatever it evaluates while
  // armed, and during reset its inputs are not valid yet, so the first edge
  // after reset only arms it and the MSB is decided on the second edge.
  // Every later trial code is held for two cycles with the comparator idle in
  // the first, because the switches of the upper bits take most of a half
  // cycle to move at 1.62 V once the routed logic's 2.3 ns have passed.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code   <= 5'b10000;
      trial  <= 5'b10000;
      done   <= 1'b0;
      cmp_en <= 1'b0;
    end else if (!cmp_en) begin
      if (!done)
        cmp_en <= 1'b1;
    end else begin
      code   <= (cmp ? code : code & ~trial) | (trial >> 1);
      trial  <= trial >> 1;
      cmp_en <= 1'b0;
      if (trial[0])
        done <= 1'b1;
    end
  end

endmodule
