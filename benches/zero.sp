zero: ramp rise over 200 us after a reset with no photocurrent, and the same with 1 nA to calibrate
.include benches/photodiode.sp
.include benches/sources.sp
.include ip/lfc_channel.spice
.param vsup={vdd} vstart={vdd} tpwr=1n isig=0 iamb=0
xdut vdd 0 pd_sig pd_amb ibias vth vrst pulse lfc_channel

.ic v(xdut.ramp)=0.9
.option method=gear reltol=1e-4

* The second run adds a known 1 nA to the signal input, from the operating point on, so the rate
* difference gives the ramp's volts per second per input ampere, mirror and capacitance included.
.control
set wr_singlescale
set wr_vecnames
save v(xdut.ramp) v(xdut.rst)
tran 200n 210u
wrdata zero_dark.dat v(xdut.ramp) v(xdut.rst)
destroy all
alterparam isig = 1e-9
reset
tran 200n 210u
wrdata zero_cal.dat v(xdut.ramp) v(xdut.rst)
.endc
.end
