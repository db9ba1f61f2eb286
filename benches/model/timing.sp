model timing: the comparator's trip and delays on ramps into the one-shot, and the one-shot's reset time
.include benches/photodiode.sp
.include benches/sources.sp
.param vsup={vdd} vstart={vdd} tpwr=1n isig=0 iamb=0

* RAMP
* Slow ramp at 1 nA's slope (0.5 mV/us), medium at 10 nA's, then a ramp at 1 uA's from vrst, each
* ended by a 2 ns fall to vrst as the reset switch gives.
vramp ramp_src 0 pwl(0 0.2 5u 0.2 5.001u 0.68 85u 0.72 86u 0.72 86.002u 0.2
+ 95u 0.2 95.001u 0.68 103u 0.72 104u 0.72 104.002u 0.2
+ 110u 0.2 111.04u 0.72 111.1u 0.72 111.102u 0.2)
rramp ramp_src ramp 100
cramp ramp 0 2p

* COMPARATOR AND ONE-SHOT
* Loaded as in the channel: the top level's wire loads and the reset switch's gate on rst.
xbias vdd 0 ibias nbias en lfc_bias
xcomparator vdd 0 ramp vth nbias trig en lfc_comparator
xoneshot vdd 0 trig nbias rst pulse en lfc_oneshot
xswitch vrst rst vrst 0 sg13_lv_nmos w=8u l=0.13u
xwire_ramp ramp 0 cparasitic c=20f
xwire_rst rst 0 cparasitic c=15f
xwire_trig trig 0 cparasitic c=5f
xwire_nbias nbias 0 cparasitic c=20f

.option method=gear maxord=1 reltol=1e-4 abstol=1e-15 chgtol=1e-15

.control
set wr_singlescale
set wr_vecnames
save v(ramp) v(trig) v(rst) v(vdd)
tran 2n 115u 0 20n
let t_end = time[length(time)-1]
if t_end lt 114.9u
  echo "simulation stopped early"
  quit 1
end
let half = 0.5*v(vdd)[length(v(vdd))-1]

* a failed meas keeps the preset -1, caught below
let t_slow = -1
let t_medium = -1
let t_cross = -1
let t_rst_up = -1
let t_drop = -1
let t_trig_down = -1
let t_rst_down = -1
meas tran t_slow when v(trig)=$&half rise=1 from=5u to=86u
meas tran t_medium when v(trig)=$&half rise=1 from=95u to=104u
meas tran t_rst_up when v(rst)=$&half rise=1 from=110u to=111.1u
meas tran t_drop when v(ramp)=0.7 fall=1 from=111.09u
meas tran t_trig_down when v(trig)=$&half fall=1 from=111.09u
meas tran t_rst_down when v(rst)=$&half fall=1 from=111.09u
let v_trip_slow = -1
let v_trip_medium = -1
meas tran v_trip_slow find v(ramp) at=t_slow
meas tran v_trip_medium find v(ramp) at=t_medium
meas tran t_cross when v(ramp)=v_trip_slow rise=1 from=110u
foreach name t_slow t_medium t_cross t_rst_up t_drop t_trig_down t_rst_down v_trip_slow v_trip_medium
  if $name lt 0
    echo "measurement $name failed"
    quit 1
  end
end

* one row, in a plot of its own
let t_rise = t_rst_up - t_cross
let t_fall = t_trig_down - t_drop
let t_hold = t_rst_down - t_trig_down
setplot new
let row = 0
* row is the plot's scale, so wrdata writes it first
let v_trip_slow = tran1.v_trip_slow
let v_trip_medium = tran1.v_trip_medium
let t_rise = tran1.t_rise
let t_fall = tran1.t_fall
let t_hold = tran1.t_hold
wrdata model_timing.dat v_trip_slow v_trip_medium t_rise t_fall t_hold
.endc
.end
