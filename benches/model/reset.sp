model reset: where the ramp starts once the reset switch opens
.include benches/photodiode.sp
.include benches/sources.sp
.param vsup={vdd} vstart={vdd} tpwr=1n isig=0 iamb=0

* TRIG
* One comparator edge into the one-shot, 30 ns long, with the ramp precharged above vth.
vtrig trig 0 pwl(0 0 2u 0 2.0005u {vsup} 2.03u {vsup} 2.0305u 0)
.ic v(ramp)=0.7
* The ramp starts at vth, where the comparator balances; its state is given, or the operating point
* failed at tt, 0 C on the extracted blocks.
.nodeset v(cmp_out)=0 v(xcomparator.drive)=0

* CORE AND ONE-SHOT
* Loaded as in the channel. The comparator is only the ramp's load here.
xcore vdd 0 pd_sig pd_amb vrst rst ramp en lfc_core
xbias vdd 0 ibias nbias en lfc_bias
xoneshot vdd 0 trig nbias rst pulse en lfc_oneshot
xcomparator vdd 0 ramp vth nbias cmp_out en lfc_comparator
xload_p cmp_load cmp_out vdd vdd sg13_lv_pmos w=1u l=0.13u
xload_n cmp_load cmp_out 0 0 sg13_lv_nmos w=0.5u l=0.13u
xwire_ramp ramp 0 cparasitic c=20f
xwire_rst rst 0 cparasitic c=15f
xwire_trig trig 0 cparasitic c=5f
xwire_nbias nbias 0 cparasitic c=20f
xwire_vrst vrst 0 cparasitic c=10f

.option method=gear maxord=1 reltol=1e-4 abstol=1e-15 chgtol=1e-15

.control
set wr_singlescale
set wr_vecnames
save v(ramp) v(rst) v(vdd)
tran 0.1n 3u 0 2n
let half = 0.5*v(vdd)[length(v(vdd))-1]
let t_open = -1
meas tran t_open when v(rst)=$&half fall=1 from=2u
if t_open lt 0
  echo "measurement t_open failed"
  quit 1
end
* the ramp 0.5 us after the switch opened, against the 0.20 V reference
let v_start = -1
meas tran v_start find v(ramp) at=t_open+0.5u
if v_start lt 0
  echo "measurement v_start failed"
  quit 1
end
let step = v_start - 0.2
setplot new
let row = 0
* row is the plot's scale, so wrdata writes it first
let v_step = tran1.step
wrdata model_reset.dat v_step
.endc
.end
