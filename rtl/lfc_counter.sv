// Gated pulse counter with a pin-selected window of 2^(10+2*win_sel) clk cycles.
`timescale 1ns / 1ps

module lfc_counter (
  input  logic        clk,
  input  logic        rst_n,                // asynchronous assert, released on clk
  input  logic        pulse,
  input  logic [1:0]  win_sel,
  output logic [15:0] count,
  output logic        valid,
  output logic        overflow
);

  // PULSE DOMAIN
  // The state is the Gray code itself, so every value it can hold is a legal code and each pulse
  // moves one bit. rst_n releases this counter with no regard to pulse: from 0 only bit 0 has its
  // next value different from its reset value, so an edge at the release counts that pulse or not,
  // and the clk side reads differences of later samples only (RESTART below).
  logic [5:0] gray_p;

  function automatic logic [5:0] gray_to_bin(input logic [5:0] g);
    logic [5:0] b;
    b[5] = g[5];
    for (int i = 4; i >= 0; i--) b[i] = b[i + 1] ^ g[i];
    return b;
  endfunction

  function automatic logic [5:0] bin_to_gray(input logic [5:0] b);
    return b ^ (b >> 1);
  endfunction

  always_ff @(posedge pulse or negedge rst_n)
    if (!rst_n) gray_p <= '0;
    else        gray_p <= bin_to_gray(gray_to_bin(gray_p) + 6'd1);

  // RESET SYNCHRONIZER
  logic [1:0] rst_sync;
  logic       rst_c_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= '0;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_c_n = rst_sync[1];

  // SYNCHRONIZERS
  logic [5:0] gray_s1, gray_s2;             // two flops for the pulse count
  logic [1:0] win_s1, win_s2, win_q;        // two flops for the pin, then the setting in force

  always_ff @(posedge clk or negedge rst_c_n)
    if (!rst_c_n) begin
      gray_s1 <= '0;
      gray_s2 <= '0;
      win_s1  <= '0;
      win_s2  <= '0;
      win_q   <= '0;
    end else begin
      gray_s1 <= gray_p;
      gray_s2 <= gray_s1;
      win_s1  <= win_sel;
      win_s2  <= win_s1;
      win_q   <= win_s2;
    end

  // INCREMENT
  // Pulses since the last sample, modulo 64: exact below 64 pulses in one clk cycle.
  logic [5:0] bin_now, bin_prev, inc;

  assign bin_now = gray_to_bin(gray_s2);
  assign inc     = bin_now - bin_prev;

  always_ff @(posedge clk or negedge rst_c_n)
    if (!rst_c_n) bin_prev <= '0;
    else          bin_prev <= bin_now;

  // RESTART
  // The window starts again three edges after the reset's release, when bin_prev first holds a
  // sample taken out of reset, and at a change of the setting. Either discards the sum so far, so
  // every word flagged by valid covers a whole window.
  logic [1:0] warm;
  logic       restart;

  always_ff @(posedge clk or negedge rst_c_n)
    if (!rst_c_n)          warm <= '0;
    else if (warm != 2'd3) warm <= warm + 2'd1;

  assign restart = (warm != 2'd3) || (win_s2 != win_q);

  // WINDOW AND ACCUMULATOR
  logic [15:0] win_cnt, win_last;
  logic [15:0] acc, acc_next;
  logic        acc_ovf, ovf_next;
  logic [16:0] sum;

  always_comb
    case (win_q)                            // 2^(10+2*win_sel) - 1
      2'd0:    win_last = 16'd1023;
      2'd1:    win_last = 16'd4095;
      2'd2:    win_last = 16'd16383;
      default: win_last = 16'd65535;
    endcase

  assign sum      = {1'b0, acc} + {11'd0, inc};
  assign ovf_next = acc_ovf | sum[16];
  assign acc_next = ovf_next ? 16'hffff : sum[15:0];

  always_ff @(posedge clk or negedge rst_c_n)
    if (!rst_c_n) begin
      win_cnt  <= '0;
      acc      <= '0;
      acc_ovf  <= 1'b0;
      count    <= '0;
      overflow <= 1'b0;
      valid    <= 1'b0;
    end else if (restart) begin
      win_cnt  <= '0;
      acc      <= '0;
      acc_ovf  <= 1'b0;
      valid    <= 1'b0;
    end else if (win_cnt == win_last) begin
      win_cnt  <= '0;
      acc      <= '0;
      acc_ovf  <= 1'b0;
      count    <= acc_next;
      overflow <= ovf_next;
      valid    <= 1'b1;
    end else begin
      win_cnt  <= win_cnt + 16'd1;
      acc      <= acc_next;
      acc_ovf  <= ovf_next;
      valid    <= 1'b0;
    end

endmodule
