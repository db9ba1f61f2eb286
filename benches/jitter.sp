jitter: relative period jitter at 10 nA, an estimate from .noise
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

* CURRENT NOISE INTO THE RAMP
* The core with its ramp held at mid-swing. The sense current is turned into a voltage by a bench
* transresistance of 1 V/A, so the output noise reads in A/rtHz. An AC volt on the hold source gives
* the ramp's capacitance.
xpd_sig pd_sig 0 bench_photodiode iph=10n
xpd_amb pd_amb 0 bench_photodiode iph=0
cpin_sig pd_sig 0 1p
cpin_amb pd_amb 0 1p
vrst_gate rst 0 dc 0
vhold hold 0 dc 0.45 ac 1
vsense ramp hold dc 0
hsense noise_current 0 vsense 1
xcore vdd 0 pd_sig pd_amb vrst rst ramp vdd lfc_core
xwire_ramp ramp 0 cparasitic c=20f

* COMPARATOR NOISE
* The comparator held 15 mV under vth, below its falling trip, so its output is low at the operating
* point. Inside the hysteresis band the operating point came out high at tt and fast, because the
* Schmitt trigger holds either state there. The noise is referred to the input by the measured gain.
xbias vdd 0 ibias nbias vdd lfc_bias
vcmp_inp cmp_inp 0 dc 0.685 ac 1
xcomparator vdd 0 cmp_inp vth nbias cmp_out vdd lfc_comparator
xload_p cmp_load cmp_out vdd vdd sg13_lv_pmos w=1u l=0.13u
xload_n cmp_load cmp_out 0 0 sg13_lv_nmos w=0.5u l=0.13u
.nodeset v(cmp_out)=0 v(xcomparator.drive)=0

.control
set wr_singlescale
set wr_vecnames
op
let iramp = i(vsense)
let cmp_out = v(cmp_out)
wrdata jitter_op.dat iramp cmp_out
ac lin 1 1meg 1meg
let cramp = abs(i(vsense))/(2*pi*1e6)
wrdata jitter_cap.dat cramp
* The default solver is kept, because KLU breaks .noise.
noise v(noise_current) vhold dec 20 1 1g
setplot noise1
wrdata jitter_core.dat onoise_spectrum
noise v(xcomparator.stage) vcmp_inp dec 20 1 1g
setplot noise3
wrdata jitter_comparator.dat onoise_spectrum inoise_spectrum
.endc
.end
