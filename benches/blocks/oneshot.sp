lfc_oneshot block bench
.option method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-15

* SUPPLY
vsupply vsource 0 pwl(0 0 1u {vdd})
rsupply vsource vdd 1
csupply vdd 0 100p
vmeter vdd vdd_dut 0

* BIAS
* The bias source follows en, as the bias generator on the chip would.
ibias vdd ibias dc 1u pwl(0 0 1u 1u 35u 1u 35.001u 0 45u 0 45.001u 1u 50.005u 1u 50.006u 0
+ 56u 0 56.001u 1u 65.01u 1u 65.011u 0 71u 0 71.001u 1u 80.02u 1u 80.021u 0
+ 86u 0 86.001u 1u)
rbias vdd ibias 10meg
cbias vdd ibias 1p
xbias vdd 0 ibias nbias en lfc_bias

* TRIG
* 2 ns edges: a 5 ns, a 30 ns and a 1 us pulse, a 10 us hold, then 30 ns pulses at 1 MHz. From 50 us,
* three 30 ns pulses into which en falls 5, 10 and 20 ns after trig rises, each followed by a pulse
* after the wake-up.
vtrig trig 0 pwl(0 0
+ 3u 0 3.002u {vdd} 3.005u {vdd} 3.007u 0
+ 5u 0 5.002u {vdd} 5.030u {vdd} 5.032u 0
+ 7u 0 7.002u {vdd} 8.000u {vdd} 8.002u 0
+ 10u 0 10.002u {vdd} 20.000u {vdd} 20.002u 0
+ 22u 0 22.002u {vdd} 22.030u {vdd} 22.032u 0
+ 23u 0 23.002u {vdd} 23.030u {vdd} 23.032u 0
+ 24u 0 24.002u {vdd} 24.030u {vdd} 24.032u 0
+ 25u 0 25.002u {vdd} 25.030u {vdd} 25.032u 0
+ 26u 0 26.002u {vdd} 26.030u {vdd} 26.032u 0
+ 27u 0 27.002u {vdd} 27.030u {vdd} 27.032u 0
+ 28u 0 28.002u {vdd} 28.030u {vdd} 28.032u 0
+ 29u 0 29.002u {vdd} 29.030u {vdd} 29.032u 0
+ 30u 0 30.002u {vdd} 30.030u {vdd} 30.032u 0
+ 31u 0 31.002u {vdd} 31.030u {vdd} 31.032u 0
+ 50u 0 50.002u {vdd} 50.030u {vdd} 50.032u 0
+ 60u 0 60.002u {vdd} 60.030u {vdd} 60.032u 0
+ 65u 0 65.002u {vdd} 65.030u {vdd} 65.032u 0
+ 75u 0 75.002u {vdd} 75.030u {vdd} 75.032u 0
+ 80u 0 80.002u {vdd} 80.030u {vdd} 80.032u 0
+ 90u 0 90.002u {vdd} 90.030u {vdd} 90.032u 0)

* ENABLE
* 1 ns edges through 1 kohm, rising with the supply. Sleep at rest from 35 to 45 us, then the races.
ven en_src 0 pwl(0 0 1u {vdd} 35u {vdd} 35.001u 0 45u 0 45.001u {vdd} 50.005u {vdd} 50.006u 0
+ 56u 0 56.001u {vdd} 65.01u {vdd} 65.011u 0 71u 0 71.001u {vdd} 80.02u {vdd} 80.021u 0
+ 86u 0 86.001u {vdd})
ren en_src en 1k
cen en 0 1p

* DUT
xdut vdd_dut 0 trig nbias rst pulse en lfc_oneshot

* LOADS
* The flip-flop has its own supply pin on vdd, so only its clock pin loads the meter.
vreset reset_level 0 0.2
xmswitch reset_level rst reset_level 0 sg13_lv_nmos w=8u l=0.13u
xwrst rst 0 cparasitic c=10f
xwpulse pulse 0 cparasitic c=50f
xff q qn pulse vdd vdd vdd 0 sg13g2_dfrbp_1

.csparam vsup={vdd}

.save v(trig) v(rst) v(pulse) v(nbias) v(en) i(vmeter)
.tran 0.1n 92u 0 1n
* Without rshunt and the 1 ns step limit, runs at fast stopped with 'timestep too small' on vdd.
* chgtol at 1 fC, as in the channel decks: with the default 10 fC the step stayed at 1 ns while hold
* slewed into the sense inverter's threshold, and ngspice stopped at xmsnap's snap at fast_wcs.

.control
run

* A run that stops early still measures, so check it reached the end.
let t_end = time[length(time)-1]
if t_end lt 91.9u
  echo "simulation stopped early"
  quit 1
end

let half = 0.5*vsup
let low = 0.1*vsup
let high = 0.9*vsup

* EDGE TIMING ON THE 30 NS PULSE
let t_on = -1
let t_r10 = -1
let t_r90 = -1
let t_f90 = -1
let t_f10 = -1
let p_r10 = -1
let p_r90 = -1
let p_f90 = -1
let p_f10 = -1
let t_trig_fall = -1
let t_rst_fall = -1
meas tran t_on trig v(trig) val=half rise=1 from=4.9u targ v(rst) val=half rise=1 from=4.9u
meas tran t_trig_fall when v(trig)=half fall=1 from=4.9u
meas tran t_rst_fall when v(rst)=half fall=1 from=4.9u
meas tran t_r10 when v(rst)=low rise=1 from=4.9u
meas tran t_r90 when v(rst)=high rise=1 from=4.9u
meas tran t_f90 when v(rst)=high fall=1 from=4.9u
meas tran t_f10 when v(rst)=low fall=1 from=4.9u
meas tran p_r10 when v(pulse)=low rise=1 from=4.9u
meas tran p_r90 when v(pulse)=high rise=1 from=4.9u
meas tran p_f90 when v(pulse)=high fall=1 from=4.9u
meas tran p_f10 when v(pulse)=low fall=1 from=4.9u

* TP AFTER THE HOLD
let h_trig_fall = -1
let h_rst_fall = -1
let h_min = -1
meas tran h_trig_fall when v(trig)=half fall=1 from=19u
meas tran h_rst_fall when v(rst)=half fall=1 from=19u
meas tran h_min min v(rst) from=10.02u to=20u

* POWER-UP AND SUPPLY CURRENT
let up_max = -1
let nb_idle = -1
let nb_max = -1
let nb_min = -1
meas tran nb_idle avg v(nbias) from=21u to=21.9u
meas tran nb_max max v(nbias) from=22u to=32u
meas tran nb_min min v(nbias) from=22u to=32u
let idd = -1
let idle = -1
meas tran up_max max v(rst) from=1.5u to=2.9u
meas tran idd avg i(vmeter) from=22u to=32u
meas tran idle avg i(vmeter) from=2u to=2.9u

* SLEEP AND WAKE-UP
let sleep_i = -1
let sleep_rst_min = -1
let sleep_pulse_max = -1
let t_wake_rst = -1
meas tran sleep_i avg i(vmeter) from=42u to=44.9u
meas tran sleep_rst_min min v(rst) from=36u to=45u
meas tran sleep_pulse_max max v(pulse) from=35.1u to=45.5u
meas tran t_wake_rst when v(rst)=half fall=1 from=45u
let race_i5 = -1
let race_i10 = -1
let race_i20 = -1
meas tran race_i5 avg i(vmeter) from=51u to=55.9u
meas tran race_i10 avg i(vmeter) from=66u to=70.9u
meas tran race_i20 avg i(vmeter) from=81u to=85.9u

let missing = (t_on lt 0) or (t_trig_fall lt 0) or (t_rst_fall lt 0) or (t_r10 lt 0) or (t_r90 lt 0)
let missing = missing or (t_f90 lt 0) or (t_f10 lt 0) or (p_r10 lt 0) or (p_r90 lt 0) or (p_f90 lt 0)
let missing = missing or (p_f10 lt 0) or (h_trig_fall lt 0) or (h_rst_fall lt 0) or (h_min lt 0) or (up_max lt 0)
let missing = missing or (nb_idle lt 0) or (nb_max lt 0) or (nb_min lt 0)
let missing = missing or (idd lt -0.5) or (idle lt -0.5)
let missing = missing or (sleep_i lt -0.5) or (sleep_rst_min lt 0) or (sleep_pulse_max lt -0.5) or (t_wake_rst lt 0)
let missing = missing or (race_i5 lt -0.5) or (race_i10 lt -0.5) or (race_i20 lt -0.5)
if missing
  echo "measurement missing"
  quit 1
end

* PULSE COUNTS
* Rising crossings of rst at half supply, counted in a window around each trig pulse.
let n = length(time)
let above = v(rst) gt half
let rising = (above[1,n-1] - above[0,n-2]) gt 0
let t_edge = time[1,n-1]
let in_short = (t_edge gt 2.5u) and (t_edge lt 4.5u)
let in_mid = (t_edge gt 4.5u) and (t_edge lt 6.5u)
let in_long = (t_edge gt 6.5u) and (t_edge lt 9.5u)
let in_hold = (t_edge gt 9.5u) and (t_edge lt 21.5u)
let in_burst = (t_edge gt 21.5u) and (t_edge lt 33u)
let in_up = t_edge lt 2.5u
let pulses_short = mean(rising*in_short)*(n-1)
let pulses_mid = mean(rising*in_mid)*(n-1)
let pulses_long = mean(rising*in_long)*(n-1)
let pulses_hold = mean(rising*in_hold)*(n-1)
let pulses_burst = mean(rising*in_burst)*(n-1)
let pulses_powerup = mean(rising*in_up)*(n-1)
let out_above = v(pulse) gt half
let out_rising = (out_above[1,n-1] - out_above[0,n-2]) gt 0
let pulse_out_burst = mean(out_rising*in_burst)*(n-1)
* pulse's rises from sleep to the next trig, and for each raced crossing up to the pulse after wake-up
let in_sleep = (t_edge gt 34u) and (t_edge lt 49.9u)
let in_race5 = (t_edge gt 49.9u) and (t_edge lt 59.9u)
let in_race10 = (t_edge gt 64.9u) and (t_edge lt 74.9u)
let in_race20 = (t_edge gt 79.9u) and (t_edge lt 89.9u)
let in_next = ((t_edge gt 59.9u) and (t_edge lt 64.9u)) or ((t_edge gt 74.9u) and (t_edge lt 79.9u)) or (t_edge gt 89.9u)
let pulses_sleep = mean(out_rising*in_sleep)*(n-1)
let pulses_race5 = mean(out_rising*in_race5)*(n-1)
let pulses_race10 = mean(out_rising*in_race10)*(n-1)
let pulses_race20 = mean(out_rising*in_race20)*(n-1)
let pulses_after_wake = mean(out_rising*in_next)*(n-1)
let rst_race = mean(rising*(in_race5 + in_race10 + in_race20))*(n-1)

let t_on_ns = t_on*1e9
let tp_ns = (t_rst_fall - t_trig_fall)*1e9
let tp_hold_ns = (h_rst_fall - h_trig_fall)*1e9
let t_rise_ns = (t_r90 - t_r10)*1e9
let t_fall_ns = (t_f10 - t_f90)*1e9
let pulse_rise_ns = (p_r90 - p_r10)*1e9
let pulse_fall_ns = (p_f10 - p_f90)*1e9
let hold_ok = h_min gt high
let powerup_ok = up_max lt low
let idd_ua = idd*1e6
let idle_na = idle*1e9
let nbias_kick_mv = 1e3*((nb_max - nb_idle) gt (nb_idle - nb_min) ? nb_max - nb_idle : nb_idle - nb_min)

let sleep_na = sleep_i*1e9
let sleep_rst_ok = sleep_rst_min gt high
let sleep_pulse_ok = sleep_pulse_max lt low
let wake_rst_us = (t_wake_rst - 45.001u)*1e6
let race_na_5 = race_i5*1e9
let race_na_10 = race_i10*1e9
let race_na_20 = race_i20*1e9
echo "t_on_ns = $&t_on_ns"
echo "tp_ns = $&tp_ns"
echo "tp_hold_ns = $&tp_hold_ns"
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "pulse_rise_ns = $&pulse_rise_ns"
echo "pulse_fall_ns = $&pulse_fall_ns"
echo "pulses_short = $&pulses_short"
echo "pulses_mid = $&pulses_mid"
echo "pulses_long = $&pulses_long"
echo "pulses_hold = $&pulses_hold"
echo "pulses_burst = $&pulses_burst"
echo "pulses_powerup = $&pulses_powerup"
echo "pulse_out_burst = $&pulse_out_burst"
echo "hold_ok = $&hold_ok"
echo "powerup_ok = $&powerup_ok"
echo "idd_ua = $&idd_ua"
echo "idle_na = $&idle_na"
echo "nbias_kick_mv = $&nbias_kick_mv"
echo "sleep_na = $&sleep_na"
echo "sleep_rst_ok = $&sleep_rst_ok"
echo "sleep_pulse_ok = $&sleep_pulse_ok"
echo "wake_rst_us = $&wake_rst_us"
echo "pulses_sleep = $&pulses_sleep"
echo "pulses_race5 = $&pulses_race5"
echo "pulses_race10 = $&pulses_race10"
echo "pulses_race20 = $&pulses_race20"
echo "pulses_after_wake = $&pulses_after_wake"
echo "rst_race = $&rst_race"
echo "race_na_5 = $&race_na_5"
echo "race_na_10 = $&race_na_10"
echo "race_na_20 = $&race_na_20"
.endc
.end
