residual: signal copy minus reversed ambient copy, 500 nA on both inputs, ramp held at mid-swing
.include benches/photodiode.sp
.param vsup={vdd}
vsupply vsup_src 0 dc {vsup}
rsupply vsup_src vdd 1
csupply vdd 0 100p
xpd_sig pd_sig 0 bench_photodiode iph=500n
xpd_amb pd_amb 0 bench_photodiode iph=500n
cpin_sig pd_sig 0 1p
cpin_amb pd_amb 0 1p
vvrst vrst_src 0 dc 0.20
rvrst vrst_src vrst 500
cpin_vrst vrst 0 1p
vrst_gate rst 0 dc 0
vhold hold 0 dc 0.45
vsense ramp hold dc 0
xdut vdd 0 pd_sig pd_amb vrst rst ramp vdd lfc_core

.control
op
let residual = i(vsense)*1e9
echo "residual_na = $&residual"
.endc
.end
