.subckt bench_photodiode cathode anode iph=0
xjunction cathode anode ddnwpsub w=200u l=200u
iphoto cathode anode dc {iph}
.ends bench_photodiode
