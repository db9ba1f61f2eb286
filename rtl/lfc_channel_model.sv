// Real-number model of the light-to-frequency channel, with parameters fitted per corner.
`timescale 1ns / 1ps

module lfc_channel_model #(
  parameter real G_SIG   = 1.0,      // signal path gain
  parameter real G_AMB   = 1.0,      // ambient path gain, through the reversing mirror
  parameter real I_FLOOR = 0.0,      // current lost by the ramp at zero signal (A)
  parameter real C_RAMP  = 1.0e-12,  // ramp node capacitance (F)
  parameter real V_OFFSET = 0.0,     // rising trip minus vth (V)
  parameter real V_STEP  = 0.0,      // ramp start minus vrst, from the switch's charge (V)
  parameter real T_RISE  = 10.0e-9,  // ramp at trip to rst high (s)
  parameter real T_FALL  = 5.0e-9,   // rst high to comparator low (s)
  parameter real T_HOLD  = 25.0e-9,  // comparator low to rst low (s)
  parameter real V_SINK  = 0.05,     // lowest ramp when ambient wins (V)
  parameter real T_WAKE  = 1.0e-6    // en high to rst low after a sleep: bias pin charge and tp (s)
) (
  input  real i_sig,                 // signal photocurrent (A)
  input  real i_amb,                 // ambient photocurrent (A)
  input  real vth,                   // comparator threshold (V)
  input  real vrst,                  // reset level (V)
  input  bit  en,                    // low: asleep, rst held high and pulse low
  output bit  pulse
);

  real i_ramp;                       // I_ramp = G_sig*I_sig - G_amb*I_amb - I_floor
  real i_held;                       // I_ramp since the last update
  real v_ramp;
  real v_trip;
  realtime t_mark;                   // time of the last ramp update (ns)
  realtime t_trip;                   // ideal time of the next trip (ns)
  bit tripped;

  assign i_ramp = G_SIG * i_sig - G_AMB * i_amb - I_FLOOR;
  assign v_trip = vth + V_OFFSET;

  // RAMP UPDATE
  // The interval since the last update ran on the current held then, not on the new one.
  task automatic advance();
    v_ramp = v_ramp + i_held * ($realtime - t_mark) * 1.0e-9 / C_RAMP;
    if (v_ramp < V_SINK) v_ramp = V_SINK;
    t_mark = $realtime;
    i_held = i_ramp;
  endtask

  // LOOP
  // Each pass integrates from the reset level to the trip, then runs the dead time
  // T = C_ramp*(V_trip - V_rst - V_step)/I_ramp + T_rise + T_fall + T_hold.
  // An input change in mid-ramp ends the wait, and the trip time is computed again.
  task automatic cycle();
    v_ramp = vrst + V_STEP;
    t_mark = $realtime;
    i_held = i_ramp;
    while (v_ramp < v_trip) begin
      if (i_held > 0.0) begin
        t_trip = t_mark + (v_trip - v_ramp) * C_RAMP / i_held * 1.0e9;
        tripped = 1'b0;
        fork : wait_trip
          begin
            #(t_trip - $realtime);
            tripped = 1'b1;
            disable wait_trip;
          end
          begin
            @(i_ramp or v_trip);
            disable wait_trip;
          end
        join
        // The delay rounds to the time precision, so the trip is taken from the timer, not from the time.
        if (tripped) begin
          v_ramp = v_trip;
          t_mark = $realtime;
          i_held = i_ramp;
        end else begin
          advance();
        end
      end else begin
        @(i_ramp or v_trip);
        advance();
      end
    end

    #(T_RISE * 1.0e9) pulse = 1'b1;
    #((T_FALL + T_HOLD) * 1.0e9) pulse = 1'b0;
  endtask

  // SLEEP
  // en low ends the ramp or the pulse at once, and the crossing is not sent again: the ramp restarts
  // from the reset level T_WAKE after en rises, and only if en stayed high that long.
  bit woken;

  initial begin
    pulse = 1'b0;
    #0;
    forever begin
      if (en) begin
        fork : awake
          begin
            forever cycle();
          end
          begin
            wait (en == 1'b0);
            disable awake;
          end
        join
      end
      pulse = 1'b0;
      woken = 1'b0;
      while (!woken) begin
        wait (en == 1'b1);
        fork : waking
          begin
            #(T_WAKE * 1.0e9);
            woken = 1'b1;
            disable waking;
          end
          begin
            wait (en == 1'b0);
            disable waking;
          end
        join
      end
    end
  end

endmodule
