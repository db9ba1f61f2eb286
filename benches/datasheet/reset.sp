datasheet reset: the ramp, trig, rst and pulse around one reset at 1 uA
.include benches/photodiode.sp
.include benches/sources.sp
.param vsup={vdd} vstart={vdd} tpwr=1n isig=1u iamb=0
xdut vdd 0 pd_sig pd_amb ibias vth vrst en pulse lfc_channel

.ic v(xdut.ramp)=0.2
.option method=gear maxord=1 reltol=1e-4 abstol=1e-15 chgtol=1e-16

* Two periods from vrst; the second reset is the one plotted.
.control
set wr_singlescale
set wr_vecnames
save v(xdut.ramp) v(xdut.trig) v(xdut.rst) v(pulse) v(vdd)
tran 0.05n 2.4u 0 1n
wrdata reset_waveform.dat v(xdut.ramp) v(xdut.trig) v(xdut.rst) v(pulse)
* the second reset's width at half supply
let half = 0.5*v(vdd)[length(v(vdd))-1]
meas tran rst_width trig v(xdut.rst) val=$&half rise=2 targ v(xdut.rst) val=$&half fall=2
let rst_width_ns = rst_width*1e9
echo "rst_width_ns = $&rst_width_ns"
.endc
.end
