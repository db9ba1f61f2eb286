startup_run: the start-up record after the power-up, from every node voltage at 5 us
.include benches/photodiode.sp
.include benches/sources.sp
.include ip/lfc_channel.spice
.param vsup={vdd} vstart={vdd} tpwr=1n isig=100n iamb=0 tscale=1 tseg=395u
.csparam tscale={tscale}
.csparam tseg={tseg}
xdut vdd 0 pd_sig pd_amb ibias vth vrst pulse lfc_channel

* The hold switch is open from here on, so it is left out.
.include startup_state.sp
* chgtol at 0.1 fC: with 1 fC this record still stopped at a comparator snap after about 40 us.
.option method=gear maxord=1 reltol=1e-4 abstol=1e-15 chgtol=1e-16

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
