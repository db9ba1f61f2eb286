linearity: settled frequency from 1 nA to 1 uA, ambient dark
.include benches/photodiode.sp
.include benches/sources.sp
.include ip/lfc_channel.spice
.param vsup={vdd} vstart={vdd} tpwr=1n isig=1n iamb=0
xdut vdd 0 pd_sig pd_amb ibias vth vrst pulse lfc_channel

.ic v(xdut.ramp)=0.9
.option method=gear reltol=1e-4

* Each point runs for about four nominal periods from a reset, so two settled periods are kept. The step is
* held to 100 ns at the low currents, because a comparator edge after microsecond steps stopped the run.
.control
set wr_singlescale
set wr_vecnames
save v(pulse)
foreach current 1e-9 3e-9 1e-8 3e-8 1e-7 3e-7 1e-6
  alterparam isig = $current
  reset
  let tstop = 4.3e-12/$current + 2e-6
  let tstep = tstop/4000
  if tstep gt 100e-9
    let tstep = 100e-9
  end
  tran $&tstep $&tstop
  wrdata lin_{$current}.dat v(pulse)
  destroy all
end
.endc
.end
