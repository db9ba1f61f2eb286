linearity: settled frequency at one input current, ambient dark
.include benches/photodiode.sp
.include benches/sources.sp
.param vsup={vdd} vstart={vdd} tpwr=1n isig=1n iamb=0 tscale=1 pulses=4
.csparam tscale={tscale}
.csparam isig={isig}
.csparam pulses={pulses}
.csparam vsup={vsup}
xdut vdd 0 pd_sig pd_amb ibias vth vrst en pulse lfc_channel

* The ramp starts at vrst, so the first pulse ends a whole period and every later one is settled.
.ic v(xdut.ramp)=0.2
* The currents that matter here reach down to the photodiodes' picoampere dark currents, so abstol is
* 1 fA. First-order gear: second order stopped with 'timestep too small' at the first reset after long
* steps, and the two agree within 0.01% on the frequency at 100 nA.
* ngspice's charge tolerance is reltol times the larger of the charge and chgtol. reltol 1e-3 with
* chgtol 0.01 fC keeps the product of 1e-4 and 0.1 fC that makes the step follow the comparator's few-fF
* nodes into each snap, and loosens the rest tenfold; the frequency moved by under 0.01%.
.option method=gear maxord=1 reltol=1e-3 abstol=1e-15 chgtol=1e-17

* Four pulses (the model bench sets pulses to three) at a reading down to 0.73 of nominal
* (1 pC a period), with the largest step a 500th of the nominal period. chgtol is cut from 10 fC
* (at reltol 1e-4) to 0.1 fC so that the step follows the comparator's few-fF nodes into each trip; with the
* default, a step of up to 2 us met the trip and ngspice stopped with 'timestep too small' at 1 to
* 10 nA. The run stops where pulse passes 90% of the supply for the last time, so a reading above
* 0.73 of nominal takes no steps after the last pulse. ngspice counts the ramp's rises through 0.5 V
* with pulse low, so that it pauses only where no node is switching.
.control
set wr_singlescale
set wr_vecnames
save v(pulse) v(xdut.trig) v(xdut.ramp)
let period = 1e-12/isig
let tstop = (pulses + 1.5)*period + 2e-6
let tstep = period/500*tscale
let high = 0.9*vsup
let low = 0.1*vsup
let ramps = 0
stop when v(xdut.ramp) > 0.3 when v(xdut.ramp) < 0.4 when v(pulse) < $&low
tran $&tstep $&tstop
while ramps < pulses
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
  if ramps < pulses
    stop when v(xdut.ramp) > 0.3 when v(xdut.ramp) < 0.4 when v(pulse) < $&low
  else
    stop when v(pulse) > $&high
  end
  resume
end
wrdata linearity.dat v(pulse) v(xdut.trig)
.endc
.end
