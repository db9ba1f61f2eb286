.subckt lfc_core vdd vss pd_sig pd_amb vrst rst ramp en
* SIGNAL MIRROR
xmps_d1 pd_sig pd_sig vdd vdd sg13_lv_pmos w=3u l=10u   ; diode unit, long L for 1% gain
xmps_d2 pd_sig pd_sig vdd vdd sg13_lv_pmos w=3u l=10u   ; 60 um2 per side for 1.2% mismatch
xmps_o1 ramp pd_sig vdd vdd sg13_lv_pmos w=3u l=10u     ; copy unit
xmps_o2 ramp pd_sig vdd vdd sg13_lv_pmos w=3u l=10u

* AMBIENT MIRROR
xmpa_d1 pd_amb pd_amb vdd vdd sg13_lv_pmos w=3u l=10u
xmpa_d2 pd_amb pd_amb vdd vdd sg13_lv_pmos w=3u l=10u
xmpa_o1 namb pd_amb vdd vdd sg13_lv_pmos w=3u l=10u
xmpa_o2 namb pd_amb vdd vdd sg13_lv_pmos w=3u l=10u

* REVERSING MIRROR
* Each side is a composite: a long matched unit under a wide cascode of the same gate. The cascode holds
* the unit's drain near 0.1 V whatever the ramp does, since a plain long nMOS copy ran 5% high at mid-ramp.
* A smaller unit W/L would cut the units' off current, but the output unit then leaves saturation at
* 1 uA with the ramp near vrst, so the replica below cancels the off current instead.
xmna_d1 nad namb vss vss sg13_lv_nmos w=2u l=40u      ; 160 um2 per side, nMOS Avt is larger
xmna_d2 nad namb vss vss sg13_lv_nmos w=2u l=40u
xmnc_d1 namb namb nad vss sg13_lv_nmos w=10u l=1u     ; W/L 200 times the unit's
xmnc_d2 namb namb nad vss sg13_lv_nmos w=10u l=1u
xmna_o1 nao namb vss vss sg13_lv_nmos w=2u l=40u
xmna_o2 nao namb vss vss sg13_lv_nmos w=2u l=40u
xmnc_o1 ramp namb nao vss sg13_lv_nmos w=10u l=1u
xmnc_o2 ramp namb nao vss sg13_lv_nmos w=10u l=1u

* FLOOR REPLICA
* With the ambient photodiode dark, the output sinks its units' off current from the ramp. This copy of
* the output, held off, carries the same current, and the pMOS mirror returns it to the ramp.
xmnr_1 nrc vss vss vss sg13_lv_nmos w=2u l=40u        ; output's units
xmnr_2 nrc vss vss vss sg13_lv_nmos w=2u l=40u
xmnrc_1 nrep vss nrc vss sg13_lv_nmos w=10u l=1u      ; output's cascodes
xmnrc_2 nrep vss nrc vss sg13_lv_nmos w=10u l=1u
xmpr_d nrep nrep vdd vdd sg13_lv_pmos w=1.5u l=60u    ; W/L 1/40, off current far under the replica's
xmpr_o ramp nrep vdd vdd sg13_lv_pmos w=1.5u l=60u    ; 90 um2, sets the offset spread

* INTEGRATOR AND RESET
xcint_1 ramp vss cap_cmim w=18u l=18u                   ; 2 x 2 units, the generator clamps at 30 um
xcint_2 ramp vss cap_cmim w=18u l=18u
xcint_3 ramp vss cap_cmim w=18u l=18u
xcint_4 ramp vss cap_cmim w=18u l=18u
xmrst ramp rst vrst vss sg13_lv_nmos w=8u l=0.13u       ; Ron under 500 ohm at ss, 1.08 V, 0 C
.ends lfc_core
