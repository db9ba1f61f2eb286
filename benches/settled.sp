settled: the channel at 100 nA and one supply, ambient dark, for the gain, supply and power benches
.include benches/photodiode.sp
.include benches/sources.sp
.param vsup={vdd} vstart={vsup} tpwr=1n isig=100n iamb=0 tscale=1
.csparam tscale={tscale}
.csparam vsup={vsup}
xdut vdd 0 pd_sig pd_amb ibias vth vrst en pulse lfc_channel

* The ramp starts at vrst, as in the linearity deck, so the first pulse ends a whole period and
* every later one is settled.
.ic v(xdut.ramp)=0.2
* chgtol at 0.1 fC instead of 10 fC: the comparator's Schmitt trigger snaps on nodes of a few fF, and a
* step that met the snap unprepared stopped ngspice with 'timestep too small' (at 1 fC too, once in
* about twenty trips), both at reltol 1e-4.
* ngspice's charge tolerance is reltol times the larger of the charge and chgtol. reltol 1e-3 with
* chgtol 0.01 fC keeps the product of 1e-4 and 0.1 fC that makes the step follow the comparator's few-fF
* nodes into each snap, and loosens the rest tenfold; the frequency moved by under 0.01%.
.option method=gear maxord=1 reltol=1e-3 abstol=1e-15 chgtol=1e-17

* The run stops where pulse passes 90% of the supply for the fourth time, which keeps three settled
* periods, and 120 us holds four down to 0.37 of nominal. ngspice counts the ramp's rises through
* 0.5 V with pulse low, so that it pauses only where no node is switching.
.control
set wr_singlescale
set wr_vecnames
save v(pulse) v(xdut.rst) v(xdut.ramp) v(vrst_src) v(vdd) i(vsupply)
let tstep = 50n*tscale
let tstop = 120u
let high = 0.9*vsup
let low = 0.1*vsup
let ramps = 0
stop when v(xdut.ramp) > 0.3 when v(xdut.ramp) < 0.4 when v(pulse) < $&low
tran $&tstep $&tstop
while ramps < 4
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
  if ramps < 4
    stop when v(xdut.ramp) > 0.3 when v(xdut.ramp) < 0.4 when v(pulse) < $&low
  else
    stop when v(pulse) > $&high
  end
  resume
end
let isupply = -i(vsupply)
wrdata settled.dat v(pulse) v(xdut.rst) v(xdut.ramp) v(vrst_src) v(vdd) isupply
.endc
.end
