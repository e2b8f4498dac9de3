`timescale 1ns / 1ps

module stoic_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       track,
  input  logic       cmp,
  output logic [4:0] rcode,
  output logic [4:0] code,
  output logic       done,
  output logic       cmp_en,
  output logic       cal_on
);

  // one-hot bit under trial, zero between searches
  logic [4:0] trial;
  logic       starting;

  // track requests
  logic [2:0] track_sync;
  logic       held;
  logic       request;

  // leg steps
  logic [3:0] agreeing;
  logic       agreeing_up;
  logic       stepped;
  logic       step_up;

  logic [4:0] result;
  logic       searching;
  logic       higher;
  logic       same;

  // track is asynchronous, so it passes two flip-flops before its edge is taken
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      track_sync <= 3'b000;
    else
      track_sync <= {track_sync[1:0], track};
  end

  assign request = held || (track_sync[1] && !track_sync[2]);

  // decision on the bit under trial
  assign result = (cmp ? rcode : rcode & ~trial) | (trial >> 1);
  assign searching = trial != 5'b00000;

  // The last decision sets only bit 0 of the result, and cmp arrives late in
  // the cycle, so the legs' next state is prepared for both answers and cmp
  // only selects one of them.
  assign higher = rcode[4:1] > code[4:1];
  assign same = rcode[4:1] == code[4:1];

  for (genvar answer = 0; answer < 2; answer++) begin : after
    logic       equal;
    logic       up;
    logic       agree;
    logic       move;
    logic [4:0] code_next;
    logic [3:0] agreeing_next;
    logic       agreeing_up_next;
    logic       stepped_next;
    logic       step_up_next;

    assign equal = same && code[0] == 1'(answer);
    assign up = higher || (same && answer == 1);
    assign agree = agreeing != 4'd0 && agreeing_up == up;
    assign move = done && !equal && agree
                  && agreeing >= ((!stepped || step_up == up) ? 4'd1 : 4'd15);

    assign code_next = !done ? {rcode[4:1], 1'(answer)}
                     : move ? (up ? code + 5'd1 : code - 5'd1)
                     : code;
    assign agreeing_next = !done ? agreeing
                         : equal || move ? 4'd0
                         : agree ? agreeing + 4'd1
                         : 4'd1;
    assign agreeing_up_next = !done || equal || move ? agreeing_up : up;
    assign stepped_next = stepped || move;
    assign step_up_next = move ? up : step_up;
  end

  // cmp_en must reset low. The comparator holds whatever it evaluates while
  // armed, and during reset its inputs are not valid yet, so the first edge
  // after reset only arms it and the MSB is decided on the second edge.
  // Every later trial code is held for two cycles with the comparator idle in
  // the first, because the switches of the upper bits take most of a half
  // cycle to move at 1.62 V once the routed logic's output delay has passed.
  // A search started later (tracking, or a power-up search cut short by en)
  // raises cal_on one cycle before its first trial reaches rcode, so the
  // calibration currents are on by then.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rcode       <= 5'b10000;
      code        <= 5'b10000;
      trial       <= 5'b10000;
      done        <= 1'b0;
      cmp_en      <= 1'b0;
      cal_on      <= 1'b1;
      starting    <= 1'b0;
      held        <= 1'b0;
      agreeing    <= 4'd0;
      agreeing_up <= 1'b0;
      stepped     <= 1'b0;
      step_up     <= 1'b0;
    end else if (!en) begin
      // power-down abandons a search, and a background one is asked for again
      trial    <= 5'b00000;
      cmp_en   <= 1'b0;
      cal_on   <= 1'b0;
      starting <= 1'b0;
      held     <= request || (done && (searching || starting));
    end else if (starting) begin
      rcode    <= 5'b10000;
      trial    <= 5'b10000;
      starting <= 1'b0;
      held     <= request;
    end else if (searching) begin
      held <= request;
      if (!cmp_en) begin
        cmp_en <= 1'b1;
      end else begin
        rcode  <= result;
        trial  <= trial >> 1;
        cmp_en <= 1'b0;
        if (trial[0]) begin
          cal_on <= 1'b0;
          done   <= 1'b1;
          if (cmp)
            {code, agreeing, agreeing_up, stepped, step_up} <= {after[1].code_next,
                after[1].agreeing_next, after[1].agreeing_up_next, after[1].stepped_next,
                after[1].step_up_next};
          else
            {code, agreeing, agreeing_up, stepped, step_up} <= {after[0].code_next,
                after[0].agreeing_next, after[0].agreeing_up_next, after[0].stepped_next,
                after[0].step_up_next};
        end
      end
    end else if (!done || request) begin
      // owed power-up search or a background one
      cal_on   <= 1'b1;
      starting <= 1'b1;
      held     <= !done && request;
    end
  end

endmodule
