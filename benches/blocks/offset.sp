offset: the comparator's rising trip against vth under mismatch

* SUPPLY AND BIAS
vsup vdd 0 dc {vdd}
ven en 0 dc {vdd}
iibias vdd ib dc 1u
ribias vdd ib 10meg
xbias vdd 0 ib nbias en lfc_bias

* INPUTS
* inp ramps through inn at 0.5 mV/us, as the block bench's slow ramp.
vinn innsrc 0 0.7
rinn innsrc inn 10k
cinn inn 0 1p
vinp inp 0 pwl(0 0.68 5u 0.68 85u 0.72)

* DEVICE AND LOAD
xdut vdd 0 inp inn nbias out en lfc_comparator
xloadp trigger out vdd vdd sg13_lv_pmos w=1u l=0.13u
xloadn trigger out 0 0 sg13_lv_nmos w=0.5u l=0.13u

.option method=gear reltol=1e-4 chgtol=1e-16
.nodeset v(out)=0

.control
save v(out) v(inp) v(vdd)
tran 10n 85u 0 20n
let half = v(vdd)[0]/2
meas tran t_up when v(out)=$&half rise=1 from=5u
meas tran v_trip find v(inp) at=t_up
let trip_mv = 1e3*(v_trip - 0.7)
echo "trip_mv = $&trip_mv"
.endc
.end
