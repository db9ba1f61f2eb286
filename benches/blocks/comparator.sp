comparator block bench

* SUPPLY AND BIAS
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
* The bias source follows en, as the bias generator on the chip would.
bibias vdd ib i=1u*v(en)/{vdd}
rbias vdd ib 10meg
xbias vdd 0 ib nbias en lfc_bias

* THRESHOLD PIN
vinn innsrc 0 0.7
rinn innsrc inn 10k
cinn inn 0 1p

* RAMP NODE
* Slow case: power-up at 0.15 V, slow ramp up and down through vth, then 0.80 V and 0.15 V.
* Fast case from 360 us: 0.5 mV/ns ramp to 0.72 V, then the reset edge to 0.20 V in 2 ns.
* Sleep at rest from 365 to 375 us. Races from 385, 395 and 405 us: the fast ramp trips the comparator,
* en falls 5, 10 and 20 ns after out rises, the ramp is reset in sleep and en rises 5 us later.
vinp ramp 0 dc 0.696 ac 1 pwl(0 0.15 5u 0.15 6u 0.66 166u 0.74 167u 0.80 175u 0.80 176u 0.74 336u 0.66 337u 0.15
+ 350u 0.15 351u 0.20 360u 0.20 361.04u 0.72 361.24u 0.72 361.242u 0.20 362u 0.20
+ 385u 0.20 386.04u 0.72 386.5u 0.72 386.502u 0.20 395u 0.20 396.04u 0.72 396.5u 0.72 396.502u 0.20
+ 405u 0.20 406.04u 0.72 406.5u 0.72 406.502u 0.20 415u 0.20)
rinp ramp inp 100
cinp inp 0 2p

* ENABLE
* A timer node ck charges at 1/d V per ns while out is high in race window d (5, 10, 20 ns), and en
* falls when ck passes 1 V, d after out rose; ck is cleared at each wake-up. 1 ns edges through 1 kohm.
vrate rate 0 pwl(0 0 384u 0 384.001u 2 390u 2 390.001u 0 394u 0 394.001u 1 400u 1 400.001u 0
+ 404u 0 404.001u 0.5 410u 0.5 410.001u 0)
vclr clr 0 pwl(0 0 390.9u 0 390.901u 1 391u 1 391.001u 0 400.9u 0 400.901u 1 401u 1 401.001u 0
+ 410.9u 0 410.901u 1 411u 1 411.001u 0)
bck 0 ck i=1e-4*v(rate)/(1+exp(-(v(out)-0.5*{vdd})/0.02)) - 1e-3*v(clr)*v(ck)
cck ck 0 1p
rck ck 0 1g
vrest rest 0 pwl(0 1 365u 1 365.001u 0 375u 0 375.001u 1)
ben en_src 0 v=v(vdd)*v(rest)/(1+exp((v(ck)-1)/0.02))
ren en_src en 1k
cen en 0 1p

* DEVICE AND LOAD
vmeter vdd vddcmp 0
xdut vddcmp 0 inp inn nbias out en lfc_comparator
xloadp trigger out vdd vdd sg13_lv_pmos w=1u l=0.13u
xloadn trigger out 0 0 sg13_lv_nmos w=0.5u l=0.13u
xwire out 0 cparasitic c=5f

.option method=gear reltol=1e-4 chgtol=1e-16
* chgtol at 0.1 fC, as in the linearity deck: with the default 10 fC the step stayed at its 20 ns cap while
* drive slewed into the Schmitt trigger's threshold, and ngspice stopped at the snap at slow_bcs.
* the noise point's state is given as well
.nodeset v(out)=0 v(xdut.outb)={vdd} v(xdut.drive)=0 v(xdut.stage)={0.65*vdd}

.control
save v(out) v(inp) v(vdd) v(en) i(vmeter)
tran 1n 415u 0 20n

* A run that stops early still measures, so check it reached the end.
let t_end = time[length(time)-1]
if t_end lt 414.9u
  echo "simulation stopped early"
  quit 1
end

let supply = v(vdd)[length(v(vdd))-1]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let missing = 0

* a failed meas keeps the preset -1, caught below
let v_up = -1
let v_high = -1
let v_low = -1
let i_low = -1
let i_high = -1
let t_up = -1
let t_down = -1
let v_trip_up = -1
let v_trip_down = -1
let t_cross_up = -1
let t_out_up = -1
let t_cross_down = -1
let t_out_down = -1
let t_edge_low = -1
let t_edge_high = -1
let t_fall_high = -1
let t_fall_low = -1

* power-up state, range ends
meas tran v_up find v(out) at=4u
meas tran v_high find v(out) at=174u
meas tran v_low find v(out) at=349u
if v_up gt low
  let missing = missing + 1
end
if v_high lt high
  let missing = missing + 1
end
if v_low gt low
  let missing = missing + 1
end

* static supply current, both states
meas tran i_low avg i(vmeter) from=3u to=5u
meas tran i_high avg i(vmeter) from=170u to=174u
let idd_ua = 1e6*max(i_low, i_high)
let idd_low_ua = 1e6*i_low
let idd_high_ua = 1e6*i_high

* trip points on the slow ramps
meas tran t_up when v(out)=$&half rise=1 from=6u to=166u
meas tran t_down when v(out)=$&half fall=1 from=176u to=336u
meas tran v_trip_up find v(inp) at=t_up
meas tran v_trip_down find v(inp) at=t_down
let trip_mv = 1e3*(v_trip_up - 0.7)
let hyst_mv = 1e3*(v_trip_up - v_trip_down)

* 10 to 90% edges on the slow ramps, 0.5 mV/us
meas tran t_edge_low when v(out)=$&low rise=1 from=6u to=166u
meas tran t_edge_high when v(out)=$&high rise=1 from=6u to=166u
meas tran t_fall_high when v(out)=$&high fall=1 from=176u to=336u
meas tran t_fall_low when v(out)=$&low fall=1 from=176u to=336u
let edge_ns = 1e9*(t_edge_high - t_edge_low)
let edge_fall_ns = 1e9*(t_fall_low - t_fall_high)

* rising and falling delay, fast case
meas tran t_cross_up when v(inp)=0.7 rise=1 from=360u
meas tran t_out_up when v(out)=$&half rise=1 from=360u
meas tran t_cross_down when v(inp)=0.7 fall=1 from=361.2u
meas tran t_out_down when v(out)=$&half fall=1 from=361.2u
let t_rise_ns = 1e9*(t_out_up - t_cross_up)
let t_fall_ns = 1e9*(t_out_down - t_cross_down)

* SLEEP, WAKE-UP AND RACES
let i_sleep = -1
let v_sleep = -1
let i_wake = -1
meas tran i_sleep avg i(vmeter) from=372u to=374.9u
meas tran v_sleep max v(out) from=365.1u to=375u
meas tran i_wake avg i(vmeter) from=379u to=380u
let sleep_na = 1e9*i_sleep
let wake_ua = 1e6*i_wake
let sleep_out_ok = v_sleep lt low
let race_ns_5 = -1
let race_ns_10 = -1
let race_ns_20 = -1
let race_na_5 = -1
let race_na_10 = -1
let race_na_20 = -1
let race_out_max = 0
foreach k 385 395 405
  let t_k = $k*1e-6
  let t_up_r = -1
  let t_en_r = -1
  let i_r = -1
  let v_r = -1
  meas tran t_up_r when v(out)=$&half rise=1 from=$&t_k
  meas tran t_en_r when v(en)=$&half fall=1 from=$&t_k
  if t_en_r gt 0
    let t_a = t_en_r + 1u
    let t_b = t_en_r + 4.5u
    let t_c = t_en_r + 0.1u
    meas tran i_r max i(vmeter) from=$&t_a to=$&t_b
    meas tran v_r max v(out) from=$&t_c to=$&t_b
  end
  if t_up_r lt 0 or t_en_r lt 0 or i_r lt -0.5 or v_r lt -0.5
    echo "race at $k us not measured"
    let missing = missing + 1
  end
  let d_r = 1e9*(t_en_r - t_up_r)
  if $k eq 385
    let race_ns_5 = d_r
    let race_na_5 = 1e9*i_r
  end
  if $k eq 395
    let race_ns_10 = d_r
    let race_na_10 = 1e9*i_r
  end
  if $k eq 405
    let race_ns_20 = d_r
    let race_na_20 = 1e9*i_r
  end
  if v_r gt race_out_max
    let race_out_max = v_r
  end
end
let race_out_ok = race_out_max lt low

* missing measurements
foreach name i_sleep v_sleep i_wake v_up v_high v_low i_low i_high t_up t_down v_trip_up v_trip_down t_edge_low t_edge_high t_fall_high t_fall_low t_cross_up t_out_up t_cross_down t_out_down
  if $name lt -0.5
    echo "measurement $name failed"
    let missing = missing + 1
  end
end

* edge count, one per crossing
let tv = time
let ov = v(out)
let n = length(tv)
let i = 1
let edges = 0
let edges_fast = 0
let falls = 0
let edges_race = 0
let edges_wake = 0
let state = ov[0] gt half
while i lt n
  let now = ov[i] gt half
  if now gt state
    if tv[i] lt 170u
      let edges = edges + 1
    end
    if tv[i] gt 360u
      if tv[i] lt 363u
        let edges_fast = edges_fast + 1
      end
    end
    if tv[i] gt 363u
      let edges_race = edges_race + 1
    end
    if tv[i] gt 375u
      if tv[i] lt 384u
        let edges_wake = edges_wake + 1
      end
    end
  end
  if now lt state
    if tv[i] gt 175u
      if tv[i] lt 350u
        let falls = falls + 1
      end
    end
  end
  let state = now
  let i = i + 1
end

* NOISE
* Just below the falling trip the output can only be low, the hysteresis current is off
* and the input stage is a linear amplifier. Its output noise, integrated
* 1 Hz to 1 GHz, is divided by its low-frequency gain, so the figure covers the
* input stage's own bandwidth. Inside the hysteresis band the operating point came out high at
* slow_bcs even with the nodesets, because the Schmitt trigger holds either state there.
let v_noise = v_trip_down - 2m
alter vinp dc = $&v_noise
save all
op
let v_out_op = v(out)
echo "v_out_op = $&v_out_op"
if v_out_op gt tran1.half/2
  let tran1.missing = tran1.missing + 1
end
noise v(xdut.stage) vinp dec 20 1 1g
setplot noise1
let gain_lf = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let vn_in_uv = 1e6*onoise_total/noise1.gain_lf

* same from 10 kHz, to show the flicker share
noise v(xdut.stage) vinp dec 20 10k 1g
setplot noise4
let vn_in_10k_uv = 1e6*onoise_total/noise1.gain_lf

if tran1.missing gt 0
  echo "failed checks = $&tran1.missing"
  quit 1
end
echo "idd_ua = $&tran1.idd_ua"
echo "idd_low_ua = $&tran1.idd_low_ua"
echo "idd_high_ua = $&tran1.idd_high_ua"
echo "edge_ns = $&tran1.edge_ns"
echo "edge_fall_ns = $&tran1.edge_fall_ns"
echo "t_rise_ns = $&tran1.t_rise_ns"
echo "t_fall_ns = $&tran1.t_fall_ns"
echo "hyst_mv = $&tran1.hyst_mv"
echo "trip_mv = $&tran1.trip_mv"
echo "edges = $&tran1.edges"
echo "edges_fast = $&tran1.edges_fast"
echo "falls = $&tran1.falls"
echo "sleep_na = $&tran1.sleep_na"
echo "sleep_out_ok = $&tran1.sleep_out_ok"
echo "wake_ua = $&tran1.wake_ua"
echo "edges_wake = $&tran1.edges_wake"
echo "race_ns_5 = $&tran1.race_ns_5"
echo "race_ns_10 = $&tran1.race_ns_10"
echo "race_ns_20 = $&tran1.race_ns_20"
echo "race_na_5 = $&tran1.race_na_5"
echo "race_na_10 = $&tran1.race_na_10"
echo "race_na_20 = $&tran1.race_na_20"
echo "race_out_ok = $&tran1.race_out_ok"
echo "edges_race = $&tran1.edges_race"
echo "gain_lf = $&noise1.gain_lf"
echo "vn_in_uv = $&noise2.vn_in_uv"
echo "vn_in_10k_uv = $&vn_in_10k_uv"
.endc
.end
