linearity: settled frequency at one input current, ambient dark
.include benches/photodiode.sp
.include benches/sources.sp
.include ip/lfc_channel.spice
.param vsup={vdd} vstart={vdd} tpwr=1n isig=1n iamb=0 tscale=1
.csparam tscale={tscale}
.csparam isig={isig}
xdut vdd 0 pd_sig pd_amb ibias vth vrst pulse lfc_channel

.ic v(xdut.ramp)=0.9
* The currents that matter here reach down to the photodiodes' picoampere dark currents, so abstol is
* 1 fA. First-order gear: second order stopped with 'timestep too small' at the first reset after long
* steps, and the two agree within 0.01% on the frequency at 100 nA.
.option method=gear maxord=1 reltol=1e-4 abstol=1e-15

* About nine nominal periods from a reset, so at least two settled periods are kept where the dark
* floor slows the 1 nA point. The step is held to 100 ns at the low currents.
.control
set wr_singlescale
set wr_vecnames
save v(pulse)
let tstop = 9e-12/isig + 2e-6
let tstep = tstop/4000
if tstep gt 100e-9
  let tstep = 100e-9
end
let tstep = tstep*tscale
tran $&tstep $&tstop
wrdata linearity.dat v(pulse)
.endc
.end
