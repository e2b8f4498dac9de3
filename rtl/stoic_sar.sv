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
      code  <= (cmp ? code : code & ~trial) | (trial >> 1);
      trial <= trial >> 1;
      if (trial[0]) begin
        done   <= 1'b1;
        cmp_en <= 1'b0;
      end
    end
  end

endmodule
