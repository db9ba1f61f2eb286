* SUPPLY
* The deck sets vsup, isig and iamb, and vstart and tpwr for a power-up. A deck that sleeps sets tsleep
* and twake, where en falls and rises again; by default the channel never sleeps.
.param tsleep=1 twake=2
vsupply vsup_src 0 dc {vstart} pwl(0 {vstart} {tpwr} {vsup})
rsupply vsup_src vdd 1
csupply vdd 0 100p

* PHOTODIODES
xpd_sig pd_sig 0 bench_photodiode iph={isig}
xpd_amb pd_amb 0 bench_photodiode iph={iamb}
cpin_sig pd_sig 0 1p
cpin_amb pd_amb 0 1p

* BIAS CURRENT
* The bias source rises with the supply and follows en, as a bias generator on the same chip would.
iibias vdd ibias dc {1u*vstart/vsup} pwl(0 {1u*vstart/vsup} {tpwr} 1u {tsleep} 1u {tsleep+1n} 0
+ {twake} 0 {twake+1n} 1u)
ribias vdd ibias 10meg
cibias vdd ibias 1p
cpin_ibias ibias 0 1p

* ENABLE
* A pin of the power manager: 1 ns edges through 1 kohm, high on the supply.
ven en_src 0 dc {vstart} pwl(0 {vstart} {tpwr} {vsup} {tsleep} {vsup} {tsleep+1n} 0
+ {twake} 0 {twake+1n} {vsup})
ren en_src en 1k
cpin_en en 0 1p

* REFERENCES
vvth vth_src 0 dc 0.70
rvth vth_src vth 10k
cpin_vth vth 0 1p
vvrst vrst_src 0 dc 0.20
rvrst vrst_src vrst 500
cpin_vrst vrst 0 1p

* PULSE LOAD
* The flip-flop has a supply of its own, so its current stays out of the channel's power.
vload vload 0 dc {vstart} pwl(0 {vstart} {tpwr} {vsup})
cpulse pulse 0 50f
xload_ff load_q load_qn pulse vload vload vload 0 sg13g2_dfrbp_1
