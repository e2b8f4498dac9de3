`timescale 1ns / 1ps

// d_cosim maps the first node of each port list to the vector's MSB
module stoic_sar_cosim (
  input  logic [2:0] din,
  output logic [6:0] dout
);

  stoic_sar sar (
    .clk    (din[0]),
    .rst_n  (din[1]),
    .cmp    (din[2]),
    .code   (dout[4:0]),
    .done   (dout[5]),
    .cmp_en (dout[6])
  );

endmodule
