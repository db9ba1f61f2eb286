// Self-checking bench of the channel model's sleep mode: en low mid-ramp, during a pulse, and a short wake.
`timescale 1ns / 1ps

module sleep_tb;
  // 100 nA on 2 pF over 0.5 V is a 10 us ramp, then 10 ns to the pulse and 30 ns of pulse.
  localparam real RAMP_NS = 10000.0;
  localparam real RISE_NS = 10.0;
  localparam real WAKE_NS = 1000.0;
  localparam real SLACK_NS = 0.01;

  real i_sig = 100.0e-9;
  real i_amb = 0.0;
  real vth = 0.70;
  real vrst = 0.20;
  bit en = 1'b1;
  bit pulse;

  lfc_channel_model #(
    .C_RAMP(2.0e-12), .T_RISE(RISE_NS * 1.0e-9), .T_FALL(5.0e-9), .T_HOLD(25.0e-9), .T_WAKE(WAKE_NS * 1.0e-9)
  ) dut (.*);

  realtime rises [$];
  realtime falls [$];
  int failures = 0;

  always @(posedge pulse) rises.push_back($realtime);
  always @(negedge pulse) falls.push_back($realtime);

  task automatic expect_rise(input int index, input real at_ns, input string what);
    if (rises.size() <= index) begin
      $display("FAIL %s: no pulse %0d", what, index);
      failures = failures + 1;
    end else if (rises[index] < at_ns - SLACK_NS || rises[index] > at_ns + SLACK_NS) begin
      $display("FAIL %s: pulse %0d rose at %.3f ns, expected %.3f ns", what, index, rises[index], at_ns);
      failures = failures + 1;
    end
  endtask

  task automatic expect_low(input string what);
    if (pulse !== 1'b0) begin
      $display("FAIL %s: pulse high at %.3f ns", what, $realtime);
      failures = failures + 1;
    end
  endtask

  initial begin
    // awake from the start: the first pulse after one ramp
    #15000 en = 1'b0;
    expect_rise(0, RAMP_NS + RISE_NS, "first ramp");

    // asleep mid-ramp: nothing until a whole ramp after the wake-up
    #1000 en = 1'b1;
    #500 expect_low("waking");
    #10600;
    if (rises.size() != 2) begin
      $display("FAIL mid-ramp sleep: %0d pulses by %.3f ns, expected 2", rises.size(), $realtime);
      failures = failures + 1;
    end
    expect_rise(1, 16000.0 + WAKE_NS + RAMP_NS + RISE_NS, "after the wake-up");

    // asleep during a pulse: it ends at once and is not sent again
    wait (pulse == 1'b1);
    #10 en = 1'b0;
    #0.001;
    expect_low("en low during a pulse");
    if (falls.size() < 3 || falls[2] > rises[2] + 10.0 + SLACK_NS) begin
      $display("FAIL en low during a pulse: pulse did not fall with en");
      failures = failures + 1;
    end
    #1000 en = 1'b1;
    #(WAKE_NS + 100.0);
    if (rises.size() != 3) begin
      $display("FAIL raced crossing: %0d pulses, expected 3", rises.size());
      failures = failures + 1;
    end

    // a wake shorter than T_WAKE: the ramp waits for a whole wake after the last rise of en
    #5000 en = 1'b0;
    #500 en = 1'b1;
    #400 en = 1'b0;
    #300 en = 1'b1;
    begin : last
      realtime woke;
      woke = $realtime;
      #(WAKE_NS + RAMP_NS + 100.0);
      expect_rise(3, woke + WAKE_NS + RAMP_NS + RISE_NS, "after a short wake");
    end

    $display("sleep_tb failures %0d pulses %0d", failures, rises.size());
    if (failures != 0) $fatal(1, "sleep_tb: %0d failures", failures);
    $finish;
  end
endmodule
