`timescale 1ns / 1ps

// d_cosim maps the first node of each port list to the vector's MSB
module stoic_sar_cosim (
  input  logic [4:0]  din,
  output logic [12:0] dout
);

  stoic_sar sar (
    .clk    (din[0]),
    .rst_n  (din[1]),
    .en     (din[3]),
    .track  (din[4]),
    .cmp    (din[2]),
    .rcode  (dout[9:5]),
    .code   (dout[4:0]),
    .done   (dout[10]),
    .cmp_en (dout[11]),
    .cal_on (dout[12])
  );

endmodule
