`timescale 1ns / 1ps

module lfc_counter_tb;

  localparam real CLK_NOMINAL_MHZ = 4.194304;
  localparam int  HISTORY = 1 << 20;        // clk edges kept

  // CHANNEL MODELS
  // The typical channel gives 1 MHz/uA with 50 ns of dead time, so 10 uA is 6.67 MHz. The fast one
  // has 10 ns of dead time and reaches 50 MHz at 100 uA.
  real i_sig, i_amb, i_fast;
  real vth  = 0.70;
  real vrst = 0.20;
  bit  pulse_typ, pulse_fast;
  bit  use_fast;

  lfc_channel_model #(
    .C_RAMP(2.0e-12), .T_RISE(15.0e-9), .T_FALL(10.0e-9), .T_HOLD(25.0e-9)
  ) channel_typ (
    .i_sig(i_sig), .i_amb(i_amb), .vth(vth), .vrst(vrst), .en(1'b1), .pulse(pulse_typ)
  );

  lfc_channel_model #(
    .C_RAMP(2.0e-12), .T_RISE(3.0e-9), .T_FALL(2.0e-9), .T_HOLD(5.0e-9)
  ) channel_fast (
    .i_sig(i_fast), .i_amb(0.0), .vth(vth), .vrst(vrst), .en(1'b1), .pulse(pulse_fast)
  );

  logic pulse;
  assign pulse = use_fast ? pulse_fast : pulse_typ;

  // CLOCK
  // Each edge is placed from the ideal time, since a real delay rounds to the time precision.
  real     clk_mhz = CLK_NOMINAL_MHZ;
  realtime t_clk = 0.0;
  logic    clk = 1'b0;

  initial forever begin
    t_clk = t_clk + 500.0 / clk_mhz;
    #(t_clk - $realtime) clk = ~clk;
  end

  // DUT
  logic        rst_n = 1'b1;
  logic [1:0]  win_sel = 2'd0;
  logic [15:0] count;
  logic        valid, overflow;

  lfc_counter dut (
    .clk(clk), .rst_n(rst_n), .pulse(pulse), .win_sel(win_sel),
    .count(count), .valid(valid), .overflow(overflow)
  );

  // BENCH'S OWN COUNT
  // Both this count and the counter's first synchronizer stage are read at a clk edge before the
  // pulse edges of the same instant take effect, so the count is exact in this bench. In silicon a
  // pulse edge inside the first stage's aperture falls in either of two neighbouring windows.
  int unsigned pulses = 0;
  always @(posedge pulse) pulses <= pulses + 1;

  int unsigned hist_pulses [HISTORY];
  logic [1:0]  hist_win    [HISTORY];
  logic        hist_rst    [HISTORY];
  int          edge_no = 0;

  // CHECKS AT EVERY VALID
  // A word flagged at edge w covers the pulses sampled at edges w-n-2 to w-2 (two synchronizer
  // flops), under the setting sampled over the same edges, with rst_n high from w-n-4 on (two
  // flops of reset release).
  int failures = 0;
  int checks = 0;
  int valids = 0;
  int last_valid = -1;
  int last_n = 0;
  int unsigned last_pulses = 0;

  function automatic int window_cycles(input logic [1:0] sel);
    return 1 << (10 + 2 * sel);
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("  FAIL at %0t ns: %s", $realtime, what);
  endtask

  task automatic check_word(input int w);
    int n, first, last;
    int unsigned seen;
    logic whole;
    logic [15:0] want;
    logic want_ovf;
    n = window_cycles(hist_win[w - 2]);
    first = w - n - 2;
    last = w - 2;
    checks++;
    if (w - n - 4 < 0) begin
      fail($sformatf("valid at edge %0d before a whole window of %0d cycles was run", w, n));
    end else begin
      whole = 1'b1;
      for (int e = first; e <= last; e++)
        if (hist_win[e] !== hist_win[last]) whole = 1'b0;
      for (int e = w - n - 4; e <= w; e++)
        if (hist_rst[e] !== 1'b1) whole = 1'b0;
      if (!whole) begin
        fail($sformatf("valid at edge %0d over a window that a reset or a change of win_sel cut", w));
      end else begin
        seen = hist_pulses[last] - hist_pulses[first];
        want = (seen > 65535) ? 16'hffff : seen[15:0];
        want_ovf = (seen > 65535);
        if (count !== want || overflow !== want_ovf)
          fail($sformatf("window of %0d cycles ending at edge %0d: count %0d overflow %b, bench counted %0d pulses",
                         n, w, count, overflow, seen));
        if (last_valid >= 0 && last_n == n && w - last_valid != n) begin
          whole = 1'b1;
          for (int e = last_valid; e <= w; e++)
            if (hist_win[e] !== hist_win[last] || hist_rst[e] !== 1'b1) whole = 1'b0;
          if (whole) fail($sformatf("valid at edges %0d and %0d, %0d cycles apart in windows of %0d",
                                    last_valid, w, w - last_valid, n));
        end
        last_valid = w;
        last_n = n;
        last_pulses = seen;
      end
    end
  endtask

  always @(posedge clk) begin
    if (edge_no >= HISTORY) $fatal(1, "bench history full");
    hist_pulses[edge_no] = pulses;
    hist_win[edge_no] = win_sel;
    hist_rst[edge_no] = rst_n;
    if (valid === 1'b1) begin
      valids++;
      check_word(edge_no - 1);
    end else if (valid !== 1'b0) begin
      fail("valid is unknown");
    end
    edge_no++;
  end

  // CASE CONTROL
  int case_failures, case_valids;
  string case_name;

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = failures;
    case_valids = valids;
  endtask

  task automatic end_case(input int want_valids);
    if (valids - case_valids != want_valids)
      fail($sformatf("%0d words flagged by valid, expected %0d", valids - case_valids, want_valids));
    $display("case %s: %s, %0d words, %0d pulses in the last window", case_name,
             (failures == case_failures) ? "pass" : "FAIL", valids - case_valids, last_pulses);
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #1;
  endtask

  // rst_n falls and rises off the clk edges, 3.3 cycles apart.
  task automatic reset_pulse();
    @(negedge clk);
    #7 rst_n = 1'b0;
    #1;
    if (count !== 16'd0 || valid !== 1'b0 || overflow !== 1'b0) fail("outputs not cleared by rst_n");
    cycles(3);
    #(0.3 * 1000.0 / clk_mhz) rst_n = 1'b1;
  endtask

  // A whole window after a reset's release ends 4 edges past the window; k windows need k*n + 8.
  // The least pulse count of the last window keeps a stimulus that gives nothing from passing.
  task automatic run_windows(input string name, input logic [1:0] sel, input int k,
                             input int unsigned least);
    begin_case(name);
    win_sel = sel;
    reset_pulse();
    cycles(k * window_cycles(sel) + 8);
    if (last_pulses < least) fail($sformatf("%0d pulses in the last window, expected %0d or more", last_pulses, least));
    end_case(k);
  endtask

  // CASES
  int n_change;
  int unsigned burst_before;

  initial begin
    #1 rst_n = 1'b0;
    use_fast = 1'b0;
    i_sig = 1.0e-6;
    i_amb = 0.0;
    i_fast = 0.0;
    cycles(4);

    i_sig = 1.0e-6;   i_amb = 0.0;      run_windows("window_ws0_1ua", 2'd0, 3, 200);
    i_sig = 300.0e-9; i_amb = 100.0e-9; run_windows("window_ws1_200na_net", 2'd1, 2, 150);
    i_sig = 1.0e-6;   i_amb = 0.0;      run_windows("window_ws2_1ua", 2'd2, 2, 3000);
    i_sig = 200.0e-9; i_amb = 100.0e-9; run_windows("window_ws3_100na_net", 2'd3, 2, 1200);
    i_sig = 0.0;      i_amb = 100.0e-9; run_windows("dark_ambient_wins", 2'd0, 2, 0);

    // Over range (R4): about 104,000 pulses in one window of 65536 cycles, then back in range.
    begin_case("over_range_10ua_ws3");
    i_sig = 10.0e-6; i_amb = 0.0;
    win_sel = 2'd3;
    reset_pulse();
    @(posedge valid);
    cycles(1);
    $display("case %s: %0d pulses in the over-range window read %0d, overflow %b", case_name,
             last_pulses, count, overflow);
    if (last_pulses < 100000) fail($sformatf("only %0d pulses in the over-range window", last_pulses));
    if (count !== 16'hffff || overflow !== 1'b1) fail("over-range window does not read 65535 with overflow");
    i_sig = 1.0e-6;
    cycles(window_cycles(2'd3) + 4);
    if (overflow !== 1'b0) fail("overflow still set in the window after");
    end_case(2);

    // A change of win_sel in mid-count: no word for the cut window, then whole windows of the new one.
    begin_case("win_sel_change_mid_count");
    i_sig = 1.0e-6; i_amb = 0.0;
    win_sel = 2'd1;
    reset_pulse();
    cycles(2500);
    #37 win_sel = 2'd0;
    n_change = edge_no;
    cycles(3 * window_cycles(2'd0) + 8);
    if (last_valid - n_change < window_cycles(2'd0))
      fail("first word after the change came before a whole window");
    end_case(3);

    // A reset in mid-window, released on a pulse edge.
    begin_case("reset_mid_window");
    i_sig = 1.0e-6; i_amb = 0.0;
    win_sel = 2'd0;
    reset_pulse();
    cycles(window_cycles(2'd0) + 600);
    #11 rst_n = 1'b0;
    #1;
    if (count !== 16'd0 || valid !== 1'b0 || overflow !== 1'b0) fail("outputs not cleared by rst_n");
    cycles(5);
    if (count !== 16'd0 || valid !== 1'b0 || overflow !== 1'b0) fail("outputs not held clear in reset");
    @(posedge pulse) rst_n = 1'b1;
    cycles(2 * window_cycles(2'd0) + 8);
    end_case(3);

    // 50 MHz pulse against a 10 MHz clk, five pulses a cycle.
    clk_mhz = 10.0;
    i_sig = 0.0;
    i_fast = 100.0e-6;
    cycles(2);
    use_fast = 1'b1;
    run_windows("pulse_50mhz_clk_10mhz", 2'd0, 3, 5000);

    // A burst of 50 MHz pulses from 8 edges before a window's end to 4 after it, so that a
    // synchronizer stage too many or too few moves about five pulses between the two windows.
    begin_case("burst_across_window_end");
    i_fast = 0.0;
    win_sel = 2'd0;
    reset_pulse();
    @(posedge valid);
    cycles(window_cycles(2'd0) - 8);
    i_fast = 100.0e-6;
    cycles(12);
    i_fast = 0.0;
    burst_before = last_pulses;
    cycles(window_cycles(2'd0) + 4);
    if (burst_before < 20 || last_pulses < 10)
      fail($sformatf("burst split %0d and %0d, expected both windows to hold some", burst_before, last_pulses));
    $display("case %s: the burst fell %0d and %0d into the two windows", case_name, burst_before, last_pulses);
    end_case(3);

    $display("counter_tb: %0d words checked, %0d failures", checks, failures);
    if (failures != 0) $fatal(1, "counter_tb: %0d failures", failures);
    $finish;
  end

endmodule
