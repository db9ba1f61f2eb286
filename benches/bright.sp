bright: net ramp current over the swing with 1 uA on both photodiodes, ramp held, reset off
.include benches/photodiode.sp
.param vsup={vdd}

* SOURCES
vsupply vsup_src 0 dc {vsup}
rsupply vsup_src vdd 1
csupply vdd 0 100p
vvrst vrst_src 0 dc 0.20
rvrst vrst_src vrst 500
cpin_vrst vrst 0 1p

* PHOTODIODES
xpd_sig pd_sig 0 bench_photodiode iph=1u
xpd_amb pd_amb 0 bench_photodiode iph=1u
cpin_sig pd_sig 0 1p
cpin_amb pd_amb 0 1p

* CORE WITH THE RAMP HELD
* i(vhold) is the current that the core drives into the ramp: signal copy minus reversed ambient copy.
vrst_gate rst 0 dc 0
vhold ramp 0 dc 0.45
xdut vdd 0 pd_sig pd_amb vrst rst ramp vdd lfc_core

.control
let npts = 0
dc vhold 0.2 0.72 0.01
let npts = length(i(vhold))
if npts < 53
  echo "bright: the sweep did not run"
  quit 1
end
let inet = i(vhold)*1e9
let worst = vecmax(abs(inet))
let lo = vecmin(inet)
let hi = vecmax(inet)
let at_0p2 = inet[0]
let at_0p72 = inet[52]
echo "worst_na = $&worst"
echo "net_0p2_na = $&at_0p2"
echo "net_0p72_na = $&at_0p72"
echo "min_na = $&lo"
echo "max_na = $&hi"
.endc
.end
