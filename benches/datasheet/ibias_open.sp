datasheet ibias open: frequency at 100 nA with the bias pin fed by the bench's 10 Mohm alone
.include benches/photodiode.sp
.include benches/sources.sp
.param vsup={vdd} vstart={vdd} tpwr=1n isig=100n iamb=0 tscale=1
.csparam tscale={tscale}
xdut vdd 0 pd_sig pd_amb ibias vth vrst en pulse lfc_channel

.ic v(xdut.ramp)=0.9
* the channel bench's tolerances
.option method=gear maxord=1 reltol=1e-3 abstol=1e-15 chgtol=1e-16

.control
set wr_singlescale
set wr_vecnames
* the bias source opened, so only ribias feeds the pin
alter @iibias[pwl] = [ 0 0 1e-9 0 ]
alter iibias dc = 0
save v(pulse) v(xdut.trig) v(xdut.nbias)
let tstep = 50n*tscale
tran $&tstep 120u
wrdata ibias_open.dat v(pulse) v(xdut.trig)
meas tran nbias_v find v(xdut.nbias) at=100u
.endc
.end
