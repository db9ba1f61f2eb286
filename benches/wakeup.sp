wakeup: the first period after en rises against the settled period, 100 nA, ambient dark
.include benches/photodiode.sp
.include benches/sources.sp
.include benches/bias_off.sp
.param vsup={vdd} vstart={vsup} tpwr=1n isig=100n iamb=0 tscale=1
.param tsleep=4u twake=9u
.csparam tscale={tscale}
.csparam vsup={vsup}
.csparam twake={twake}
xdut vdd 0 pd_sig pd_amb ibias vth vrst en pulse lfc_channel

* The ramp starts at 0.45 V, so en falls at 4 us in mid-ramp; 5 us of sleep lets nbias and the blocks'
* nodes fall, and the bias source rises with en.
.ic v(xdut.ramp)=0.45
.option method=gear maxord=1 reltol=1e-3 abstol=1e-15 chgtol=1e-17

* The run stops where pulse passes 90% of the supply for the third time after en rises: the first period
* and two settled ones. ngspice first pauses 1 us before en rises, then counts the ramp's rises through
* 0.5 V with pulse low, so that it pauses only where no node is switching.
.control
set wr_singlescale
set wr_vecnames
save v(en) v(pulse) v(xdut.rst) v(xdut.ramp)
let tstep = 50n*tscale
let tstop = twake + 45u
let high = 0.9*vsup
let low = 0.1*vsup
let quiet = twake - 1u
let ramps = 0
stop when time > $&quiet
tran $&tstep $&tstop
delete all
stop when v(xdut.ramp) > 0.3 when v(xdut.ramp) < 0.4 when v(pulse) < $&low
resume
while ramps < 3
  if time[length(time)-1] > tstop - tstep
    break
  end
  delete all
  stop when v(xdut.ramp) > 0.5 when v(pulse) < $&low
  resume
  let ramps = ramps + 1
  if time[length(time)-1] > tstop - tstep
    break
  end
  delete all
  if ramps < 3
    stop when v(xdut.ramp) > 0.3 when v(xdut.ramp) < 0.4 when v(pulse) < $&low
  else
    stop when v(pulse) > $&high
  end
  resume
end
wrdata wakeup.dat v(en) v(pulse) v(xdut.rst)
.endc
.end
