startup: power-up with the ramp held above vth, ambient photodiode dark, 100 nA signal
.include benches/photodiode.sp
.include benches/sources.sp
.param vsup={vdd} vstart=0 tpwr=2u isig=100n iamb=0 tscale=1
.csparam tscale={tscale}
.csparam tpwr={tpwr}
xdut vdd 0 pd_sig pd_amb ibias vth vrst en pulse lfc_channel

* HOLD ABOVE VTH
* A bench switch holds the ramp at 0.9 V through 100 ohm, against the reset switch, until 1 us after
* the supply has finished rising.
vhold hold 0 pwl(0 0 {tpwr} 0.9)
vholdctl holdctl 0 pwl(0 1 {tpwr+1u} 1 {tpwr+1.01u} 0)
shold hold xdut.ramp holdctl 0 benchswitch
.model benchswitch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* This deck is the power-up alone, to 3 us after the supply ramp. Gear stalled at about 0.19 V of supply at every ramp tried,
* so it runs in trap at reltol=1e-3. The rest of the record comes from benches/startup_run.sp, which
* starts from every node voltage at the end of this one (tools/startup.py).
.option method=trap reltol=1e-3 abstol=1e-15

.control
set filetype=ascii
save all
let tstep = 10n*tscale
let tstop = tpwr + 3e-6
tran $&tstep $&tstop
write startup_power.raw
.endc
.end
