* Two extracted subcircuits in signoff's form, with wiring capacitors named Cw.
* In top, ramp has 3 + 1.5 + 0.5 fF and rst 2 fF + 1 fF; in leaf, ramp 1 fF and rst 0.25 fF.
.subckt top vdd vss ramp rst
Cw0 ramp vss 3e-15
Cw1 ramp rst 1.5f
Cw2 vdd ramp 5e-16
Cw3 rst vss 2e-15
Cw4 vdd vss 9e-15
Cd0 ramp vss 100e-15
Xleaf1 vdd vss ramp rst leaf
.ends top
.subckt leaf vdd vss ramp rst
Cw0 ramp vss 1e-15
Cw1 rst vdd 2.5x-16
.ends leaf
