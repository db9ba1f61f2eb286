model channel: transistor channel at one input current, for the model's agreement
.include benches/photodiode.sp
.include benches/sources.sp
.include ip/lfc_channel.spice
.param vsup={vdd} vstart={vdd} tpwr=1n isig=1n iamb=0 tscale=1
.csparam tscale={tscale}
.csparam isig={isig}
.csparam vsup={vsup}
xdut vdd 0 pd_sig pd_amb ibias vth vrst pulse lfc_channel

* Solver settings as in the linearity bench. The ramp starts at vrst, so each period from the first
* pulse on is a settled one.
.ic v(xdut.ramp)=0.2
.option method=gear maxord=1 reltol=1e-4 abstol=1e-15 chgtol=1e-16

* Three pulses at a reading down to 0.8 of nominal (1 pC a period). The run stops once pulse has
* passed 90% of the supply three times, each rise counted after pulse has fallen below 10%, as in the
* linearity bench.
.control
set wr_singlescale
set wr_vecnames
save v(pulse) v(xdut.trig)
let period = 1e-12/isig
let tstop = 3.8*period + 2e-6
let tstep = period/500*tscale
let high = 0.9*vsup
let low = 0.1*vsup
let rises = 1
stop when v(pulse) > $&high
tran $&tstep $&tstop
while rises < 3
  if time[length(time)-1] > tstop - tstep
    break
  end
  delete all
  stop when v(pulse) < $&low
  resume
  if time[length(time)-1] > tstop - tstep
    break
  end
  delete all
  stop when v(pulse) > $&high
  resume
  let rises = rises + 1
end
wrdata channel.dat v(pulse) v(xdut.trig)
.endc
.end
