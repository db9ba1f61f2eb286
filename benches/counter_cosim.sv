`timescale 1ns / 1ps

// d_cosim takes one input vector and one output vector, first node on the most significant bit.
module lfc_counter_cosim (
  input  logic [4:0]  din,                  // clk rst_n pulse win_sel[1:0]
  output logic [17:0] dout                  // count[15:0] valid overflow
);

  lfc_counter counter (
    .clk(din[4]), .rst_n(din[3]), .pulse(din[2]), .win_sel(din[1:0]),
    .count(dout[17:2]), .valid(dout[1]), .overflow(dout[0])
  );

endmodule
