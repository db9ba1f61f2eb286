// Runs the channel model at a list of input currents and prints each settled frequency.
`timescale 1ns / 1ps

module model_tb;
  parameter real G_SIG = 1.0;
  parameter real G_AMB = 1.0;
  parameter real I_FLOOR = 0.0;
  parameter real C_RAMP = 1.0e-12;
  parameter real V_OFFSET = 0.0;
  parameter real V_STEP = 0.0;
  parameter real T_RISE = 10.0e-9;
  parameter real T_FALL = 5.0e-9;
  parameter real T_HOLD = 25.0e-9;
  parameter int CURVE = 0;           // 0: the five agreement currents; N: N points from 1 nA to 1 uA
  localparam int PERIODS = 4;

  real currents [];
  real i_sig, i_amb, vth, vrst;
  bit pulse;
  bit en = 1'b1;
  realtime edges [PERIODS + 2];
  int count;

  lfc_channel_model #(
    .G_SIG(G_SIG), .G_AMB(G_AMB), .I_FLOOR(I_FLOOR), .C_RAMP(C_RAMP), .V_OFFSET(V_OFFSET), .V_STEP(V_STEP),
    .T_RISE(T_RISE), .T_FALL(T_FALL), .T_HOLD(T_HOLD)
  ) dut (.*);

  always @(posedge pulse) begin
    if (count < PERIODS + 2) edges[count] = $realtime;
    count = count + 1;
  end

  // One settling pulse, then PERIODS whole periods at each current.
  initial begin
    if (CURVE > 1) begin
      currents = new[CURVE];
      foreach (currents[k]) currents[k] = 1.0e-9 * 10.0 ** (3.0 * k / (CURVE - 1));
    end else begin
      currents = '{1.0e-9, 10.0e-9, 100.0e-9, 300.0e-9, 1000.0e-9};
    end
    vth = 0.70;
    vrst = 0.20;
    i_amb = 0.0;
    i_sig = 0.0;
    foreach (currents[point]) begin
      count = 0;
      i_sig = currents[point];
      wait (count == PERIODS + 2);
      $display("f_model %.6e %.9e", currents[point], PERIODS / ((edges[PERIODS + 1] - edges[1]) * 1.0e-9));
    end
    $finish;
  end
endmodule
