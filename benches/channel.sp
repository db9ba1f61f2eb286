channel: whole channel at 200 nA signal and 100 nA ambient
.include benches/photodiode.sp
.include benches/sources.sp
.include ip/lfc_channel.spice
.param vsup={vdd} vstart={vdd} tpwr=1n isig=200n iamb=100n tscale=1
.csparam tscale={tscale}
xdut vdd 0 pd_sig pd_amb ibias vth vrst pulse lfc_channel

* The ramp starts above vth, so the run begins with a real reset.
.ic v(xdut.ramp)=0.9
* chgtol at 1 fC instead of 10 fC: the comparator's Schmitt trigger snaps on nodes of a few fF, and a
* step that met the snap unprepared stopped ngspice with 'timestep too small'.
.option method=gear maxord=1 reltol=1e-4 abstol=1e-15 chgtol=1e-15

.control
set wr_singlescale
set wr_vecnames
save v(pulse) v(xdut.trig)
let tstep = 50n*tscale
tran $&tstep 160u
wrdata channel.dat v(pulse) v(xdut.trig)
.endc
.end
