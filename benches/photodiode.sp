* Bench photodiode: n-well on substrate, 200 um x 200 um, with its photocurrent in parallel.
.subckt bench_photodiode cathode anode iph=0
xjunction cathode anode ddnwpsub w=200u l=200u
iphoto cathode anode dc {iph}
.ends bench_photodiode
