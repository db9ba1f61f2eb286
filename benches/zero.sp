zero: ramp rise over 200 us after a reset, with no photocurrent or with 1 nA to calibrate
.include benches/photodiode.sp
.include benches/sources.sp
.param vsup={vdd} vstart={vdd} tpwr=1n isig=0 iamb=0 tscale=1
.csparam tscale={tscale}
xdut vdd 0 pd_sig pd_amb ibias vth vrst en pulse lfc_channel

* The calibration run has its 1 nA from the operating point on, so the rate difference gives the ramp's
* volts per second per input ampere, mirror and capacitance included.
.ic v(xdut.ramp)=0.9
.option method=gear maxord=1 reltol=1e-4 abstol=1e-15

.control
set wr_singlescale
set wr_vecnames
save v(xdut.ramp) v(xdut.rst)
let tstep = 200n*tscale
tran $&tstep 210u
wrdata zero.dat v(xdut.ramp) v(xdut.rst)
.endc
.end
