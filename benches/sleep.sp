sleep: supply current with en low and the bias source off, 1 uA on both photodiodes
.include benches/photodiode.sp
.include benches/sources.sp
.param vsup={vdd} vstart={vsup} tpwr=1n isig=1u iamb=1u tscale=1
.param tsleep=1u twake=1
.csparam tscale={tscale}
xdut vdd 0 pd_sig_dut pd_amb_dut ibias vth vrst en pulse lfc_channel

* PHOTODIODE AMMETERS
* What the channel hands to each photodiode pin is the bench's: the source's 1 uA and the junction's own
* dark current, about 0.08 nA at 70 C. Both pin currents are subtracted from the supply current.
vmsig pd_sig_dut pd_sig 0
vmamb pd_amb_dut pd_amb 0

.ic v(xdut.ramp)=0.2
.option method=gear maxord=1 reltol=1e-3 abstol=1e-15 chgtol=1e-17

* en falls at 1 us and the bias source with it. With the pin isolated, the bench's 10 Mohm charges the pin's
* 2 pF towards vdd with a 20 us time constant, and that charge is drawn from the supply, so the post
* averages the last 10 us of 120 us of sleep, where the charging current has fallen under 0.3 nA.
.control
set wr_singlescale
set wr_vecnames
save v(en) i(vsupply) i(vmsig) i(vmamb) @ribias[i]
let tstep = 50n*tscale
tran $&tstep 122u
let isupply = -i(vsupply)
let isig_pin = i(vmsig)
let iamb_pin = i(vmamb)
let iribias = @ribias[i]
wrdata sleep.dat v(en) isupply isig_pin iamb_pin iribias
.endc
.end
