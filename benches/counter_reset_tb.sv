`timescale 1ns / 1ps

module lfc_counter_reset_tb;

  localparam real CLK_MHZ = 4.194304;
  localparam int  RUN_CYCLES = 3000;        // two windows of 1024 and more

  // STIMULUS
  // Every flop of the counter starts unknown, and rst_n is unknown until it is applied.
  bit pulse;
  lfc_channel_model #(.C_RAMP(2.0e-12)) channel (
    .i_sig(1.0e-6), .i_amb(0.0), .vth(0.70), .vrst(0.20), .en(1'b1), .pulse(pulse)
  );

  realtime t_clk = 0.0;
  logic    clk = 1'b0;

  initial forever begin
    t_clk = t_clk + 500.0 / CLK_MHZ;
    #(t_clk - $realtime) clk = ~clk;
  end

  logic        rst_n;
  logic [15:0] count;
  logic        valid, overflow;

  lfc_counter dut (
    .clk(clk), .rst_n(rst_n), .pulse(pulse), .win_sel(2'd0),
    .count(count), .valid(valid), .overflow(overflow)
  );

  // COUNT OF UNKNOWN CYCLES
  // Read in the middle of each clk cycle, from the one in which rst_n first falls.
  logic applied = 1'b0;
  int   cycles = 0;
  int   unknown = 0;
  int   words = 0;

  always @(negedge clk) begin
    if (rst_n === 1'b0) applied = 1'b1;
    if (applied) begin
      cycles++;
      if ($isunknown({count, valid, overflow})) unknown++;
      if (valid === 1'b1) words++;
    end
  end

  initial begin
    #1000 rst_n = 1'b0;
    #777 rst_n = 1'b1;
    wait (cycles >= RUN_CYCLES);
    if (words < 2) $fatal(1, "counter_reset_tb: %0d words in %0d cycles, the run shows nothing", words, cycles);
    $display("counter_reset_tb: %0d cycles from reset, %0d with an unknown output", cycles, unknown);
    if (unknown != 0) $fatal(1, "counter_reset_tb: unknown outputs after reset");
    $finish;
  end

endmodule
