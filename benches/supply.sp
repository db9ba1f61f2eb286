supply: frequency at 100 nA at 1.08, 1.20 and 1.32 V
.include benches/photodiode.sp
.include benches/sources.sp
.include ip/lfc_channel.spice
.param vsup={vdd} vstart={vdd} tpwr=1n isig=100n iamb=0
xdut vdd 0 pd_sig pd_amb ibias vth vrst pulse lfc_channel

.ic v(xdut.ramp)=0.9
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(pulse)
foreach supply 1.08 1.20 1.32
  alterparam vsup = $supply
  alterparam vstart = $supply
  reset
  tran 10n 65u
  wrdata supply_{$supply}.dat v(pulse)
  destroy all
end
.endc
.end
