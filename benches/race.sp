race: en falling just after a trip, a short sleep and the wake-up, ambient dark
.include benches/photodiode.sp
.include benches/sources.sp
.include benches/bias_off.sp
.param vsup={vdd} vstart={vsup} tpwr=1n isig=100n iamb=0 tscale=1 find=0
.csparam tscale={tscale}
.csparam vsup={vsup}
.csparam isig={isig}
.csparam find={find}
.csparam twake={twake}
xdut vdd 0 pd_sig pd_amb ibias vth vrst en pulse lfc_channel

* The ramp starts about 1 us of its rise under vth (0.5 V/us at 1 uA into 2 pF), so the trip comes early.
* tools/points.py first runs the deck to the trip (find = 1), then once a case with tsleep set so that en
* crosses vdd/2 at the case's delay after trig does, and twake 3 us later.
.ic v(xdut.ramp)={0.7-isig*5e5}
.option method=gear maxord=1 reltol=1e-3 abstol=1e-15 chgtol=1e-17

* A case stops once the first ramp after en rises has passed 0.35 V with pulse low, well past the wake
* reset, and before the next trip. ngspice first pauses 0.5 us before en rises, where nothing switches,
* then waits for the ramp under 0.3 V (at once if the reset holds it at vrst).
.control
set wr_singlescale
set wr_vecnames
* largest step a 200th of the nominal period, as in benches/settled.sp
let tstep = 5e-15/isig*tscale
let half = 0.5*vsup
let low = 0.1*vsup
if find > 0
  save v(xdut.trig)
  stop when v(xdut.trig) > $&half
  tran $&tstep 5u
  wrdata race.dat v(xdut.trig)
  quit
end
save v(pulse) v(xdut.trig) v(xdut.ramp) v(en) i(vsupply)
let tstop = twake + 2u + 6e-13/isig
let quiet = twake - 0.5u
stop when time > $&quiet
tran $&tstep $&tstop
if time[length(time)-1] < tstop - tstep
  delete all
  stop when v(xdut.ramp) < 0.3
  resume
end
if time[length(time)-1] < tstop - tstep
  delete all
  stop when v(xdut.ramp) > 0.35 when v(pulse) < $&low
  resume
end
let isupply = -i(vsupply)
wrdata race.dat v(pulse) v(xdut.trig) v(xdut.ramp) v(en) isupply
.endc
.end
