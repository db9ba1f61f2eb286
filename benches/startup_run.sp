startup_run: the start-up record after the power-up, from every node voltage at 5 us
.include benches/photodiode.sp
.include benches/sources.sp
.param vsup={vdd} vstart={vdd} tpwr=1n isig=100n iamb=0 tscale=1 tseg=395u
.csparam tscale={tscale}
.csparam tseg={tseg}
xdut vdd 0 pd_sig pd_amb ibias vth vrst en pulse lfc_channel

* The hold switch is open from here on, so it is left out.
.include startup_state.sp
* chgtol at 0.1 fC (at reltol 1e-4): with 1 fC this record still stopped at a comparator snap after
* about 40 us.
* ngspice's charge tolerance is reltol times the larger of the charge and chgtol. reltol 1e-3 with
* chgtol 0.01 fC keeps the product of 1e-4 and 0.1 fC that makes the step follow the comparator's few-fF
* nodes into each snap, and loosens the rest tenfold; the frequency moved by under 0.01%.
.option method=gear maxord=1 reltol=1e-3 abstol=1e-15 chgtol=1e-17

* tools/startup.py runs the record as ten segments of tseg, each from the node voltages that the one
* before ends with, so every node is saved.
.control
set wr_singlescale
set wr_vecnames
save all
let tstep = 50n*tscale
tran $&tstep $&tseg
wrdata startup.dat v(pulse) v(vdd)
.endc
.end
