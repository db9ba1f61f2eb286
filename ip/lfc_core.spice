.subckt lfc_core vdd vss pd_sig pd_amb vrst rst ramp en
* SIGNAL MIRROR
xmps_d1 pd_sig pd_sig vdd vdd sg13_lv_pmos w=3u l=10u   ; diode unit, long L for 1% gain
xmps_d2 pd_sig pd_sig vdd vdd sg13_lv_pmos w=3u l=10u   ; 60 um2 per side for 1.2% mismatch
xmps_o1 nsc pd_sig vdd vdd sg13_lv_pmos w=3u l=10u      ; copy unit
xmps_o2 nsc pd_sig vdd vdd sg13_lv_pmos w=3u l=10u

* AMBIENT MIRROR
xmpa_d1 pd_amb pd_amb vdd vdd sg13_lv_pmos w=3u l=10u
xmpa_d2 pd_amb pd_amb vdd vdd sg13_lv_pmos w=3u l=10u
xmpa_o1 nac pd_amb vdd vdd sg13_lv_pmos w=3u l=10u
xmpa_o2 nac pd_amb vdd vdd sg13_lv_pmos w=3u l=10u

* REVERSING MIRROR
* Each side is a composite: a long matched unit under a wide cascode of the same gate. The cascode holds
* the unit's drain (0.15 to 0.18 V at 1 uA) whatever the ramp does, since a plain long nMOS copy ran 5%
* high at mid-ramp.
* The composite saturates at about the Vdsat of one device of its W/L, so the units are wide for their
* length to keep 1 uA near weak inversion with the ramp at vrst. The cascode's W/L ratio to the unit
* sets nad: lower leaves it more room, but shields the unit less, so it is long for its own gain.
* The wider units leak more, and the replica below cancels their off current.
xmna_d1 nad namb vss vss sg13_lv_nmos w=5u l=20u      ; W/L 0.25 for headroom at 1 uA
xmna_d2 nad namb vss vss sg13_lv_nmos w=5u l=20u      ; 100 um2 per unit
xmnc_d1 namb namb nad vss sg13_lv_nmos w=40u l=4u     ; W/L 40 times the unit's
xmnc_d2 namb namb nad vss sg13_lv_nmos w=40u l=4u     ; long L for output resistance
xmna_o1 nao namb vss vss sg13_lv_nmos w=5u l=20u
xmna_o2 nao namb vss vss sg13_lv_nmos w=5u l=20u
xmnc_o1 ramp namb nao vss sg13_lv_nmos w=40u l=4u
xmnc_o2 ramp namb nao vss sg13_lv_nmos w=40u l=4u

* FLOOR REPLICA
* With the ambient photodiode dark, the output sinks its units' off current from the ramp. This copy of
* the output, held off, carries the same current, and the pMOS mirror returns it to the ramp.
* The shield holds the replica's drain near 0.25 V, at the low end of the ramp's swing, whatever the
* supply: with the drain on the return mirror's diode (0.75 V at 1.08 V, 1 V at 1.32 V) the replica
* returned 160 pA more at 1.32 V than at 1.08 V (ff, 70 C), so no width suited both supplies.
xmnr_1 nrc vss vss vss sg13_lv_nmos w=5.06u l=20u     ; output's units, 1.2% wider for the shield's lower drain
xmnr_2 nrc vss vss vss sg13_lv_nmos w=5.06u l=20u     ; sets the dark offset at 70 C
xmnrc_1 nry vss nrc vss sg13_lv_nmos w=40u l=4u       ; output's cascodes
xmnrc_2 nry vss nrc vss sg13_lv_nmos w=40u l=4u
xmnsh nrep vrst nry vss sg13_lv_nmos w=10u l=0.5u     ; shield, W/L 20 so nry sits above vrst
xmpr_d nrep nrep vdd vdd sg13_lv_pmos w=1.5u l=60u    ; W/L 1/40, off current far under the replica's
xmpr_o nrr nrep vdd vdd sg13_lv_pmos w=1.5u l=60u     ; 90 um2, sets the offset spread

* SLEEP SWITCHES
* en low opens the copies' drains, so the copies draw nothing above the photocurrents. The pMOS diodes
* stay on and keep both photodiodes biased. The replica's branch has no switch and draws its off current
* in sleep (about 7 nA at ff, 70 C), because a switch there drew 171 pA into the return mirror through its
* gate while awake, a floor at 0 C that no replica cancels. The ambient switch works into namb, so its gate drive is low
* and it drops about 0.3 V at 1 uA, which the ambient copy's headroom takes (0.48 V left across the copy
* at ss, 1.08 V, 0 C).
xmsw_s ramp enb nsc vdd sg13_lv_pmos w=0.5u l=0.5u  ; signal copy, small gate: 45 pA from the ramp at 1.5u/1u
xmsw_a namb enb nac vdd sg13_lv_pmos w=1.5u l=1u    ; ambient copy, wide for namb's low drive
xmsw_r ramp enb nrr vdd sg13_lv_pmos w=0.5u l=0.5u  ; return mirror, small gate as xmsw_s
xmen_p enb en vdd vdd sg13_lv_pmos w=1.5u l=1u      ; en inverter, drawn as the ambient switch
xmen_n enb en vss vss sg13_lv_nmos w=0.5u l=20u      ; long, little leak in sleep

* WAKE-UP COMPENSATION
* At wake-up each copy's drain falls from vdd to the ramp and its channel leaves linear operation, which
* pulls about 13 fC from its diode's node; the 100 nA signal copy then ran 5% high for a microsecond and
* settled over about 5 us. A unit with source and drain on en forms its channel as en rises and gives the
* charge back. Each sits at an end of the pMOS row, where the dummies were.
xmcomp_s en pd_sig en vdd sg13_lv_pmos w=3u l=10u     ; one copy unit, about the two copies' charge
xmcomp_a en pd_amb en vdd sg13_lv_pmos w=3u l=10u

* INTEGRATOR AND RESET
* The units are 17.65 um, not 18 um, to give back the 70 fF that the wide output cascodes add to the ramp.
xcint_1 ramp vss cap_cmim w=17.65u l=17.65u             ; 2 x 2 units, the generator clamps at 30 um
xcint_2 ramp vss cap_cmim w=17.65u l=17.65u
xcint_3 ramp vss cap_cmim w=17.65u l=17.65u
xcint_4 ramp vss cap_cmim w=17.65u l=17.65u
xmrst ramp rst vrst vss sg13_lv_nmos w=8u l=0.13u       ; Ron under 500 ohm at ss, 1.08 V, 0 C
.ends lfc_core
