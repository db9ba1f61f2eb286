model ramp: each path's DC transfer into the held ramp, the floor over the swing, the ramp capacitance
.include benches/photodiode.sp
.param vsup={vdd}

* SOURCES
vsupply vsup_src 0 dc {vsup}
rsupply vsup_src vdd 1
csupply vdd 0 100p
iibias vdd ibias dc 1u
ribias vdd ibias 10meg
cibias vdd ibias 1p
cpin_ibias ibias 0 1p
vvth vth_src 0 dc 0.70
rvth vth_src vth 10k
cpin_vth vth 0 1p
vvrst vrst_src 0 dc 0.20
rvrst vrst_src vrst 500
cpin_vrst vrst 0 1p

* PHOTODIODES
* Dark bench photodiodes, with the test currents beside them so that the control part can step them.
xpd_sig pd_sig 0 bench_photodiode iph=0
xpd_amb pd_amb 0 bench_photodiode iph=0
cpin_sig pd_sig 0 1p
cpin_amb pd_amb 0 1p
itest_sig pd_sig 0 dc 0
itest_amb pd_amb 0 dc 0

* CORE WITH THE RAMP HELD
* The comparator's input and the top level's wire load sit on the ramp as in the channel, and the
* reset switch is held off. i(vhold) is the current that the core drives into the ramp.
vrst_gate rst 0 dc 0
vhold ramp 0 dc 0.45 ac 1
xcore vdd 0 pd_sig pd_amb vrst rst ramp vdd lfc_core
xwire_ramp ramp 0 cparasitic c=20f
xbias vdd 0 ibias nbias vdd lfc_bias
xcomparator vdd 0 ramp vth nbias trig vdd lfc_comparator
xload_p trig_load trig vdd vdd sg13_lv_pmos w=1u l=0.13u
xload_n trig_load trig 0 0 sg13_lv_nmos w=0.5u l=0.13u
.nodeset v(trig)=0 v(xcomparator.drive)=0

.control
set wr_singlescale
set wr_vecnames
* floor at zero signal, then each path with 100 nA
dc vhold 0.2 0.68 0.02
let iramp = i(vhold)
wrdata model_floor.dat iramp
alter itest_sig dc = 100n
dc vhold 0.2 0.68 0.02
let iramp = i(vhold)
wrdata model_sig.dat iramp
alter itest_sig dc = 0
alter itest_amb dc = 100n
dc vhold 0.2 0.68 0.02
let iramp = i(vhold)
wrdata model_amb.dat iramp
alter itest_amb dc = 0
* capacitance at mid-swing
op
ac lin 1 100k 100k
let cramp = abs(imag(i(vhold)))/(2*pi*100e3)
wrdata model_cap.dat cramp
.endc
.end
