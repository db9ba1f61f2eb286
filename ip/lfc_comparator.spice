.subckt lfc_comparator vdd vss inp inn nbias out en

* INPUT STAGE
xmtaila tail nbias vss vss sg13_lv_nmos w=2u l=2u          ; nbias unit
xmtailb tail nbias vss vss sg13_lv_nmos w=2u l=2u          ; second unit, 2 uA tail
xminp stage inp tail vss sg13_lv_nmos w=2u l=2u            ; 4 um2 gate, small drain on stage
xminn mirror inn tail vss sg13_lv_nmos w=2u l=2u           ; matches xminp
xmloadd mirror mirror vdd vdd sg13_lv_pmos w=0.5u l=0.5u   ; mirror input
xmloado stage mirror vdd vdd sg13_lv_pmos w=0.5u l=0.5u    ; mirror output

* Keep-alive sinks hold the mirror gate near its active level while inn is
* off, so the falling edge does not wait for it to slew down from vdd.
xmkeepd mirror nbias vss vss sg13_lv_nmos w=0.5u l=20u     ; about 0.05 uA
xmkeepo stage nbias vss vss sg13_lv_nmos w=0.5u l=20u      ; cancels xmkeepd

* GAIN STAGE
xmup1 drive stage vdd vdd sg13_lv_pmos w=0.5u l=0.5u       ; mirror unit, small load on stage
xmup2 drive stage vdd vdd sg13_lv_pmos w=0.5u l=0.5u       ; pull-up unit
xmdowna drive nbias vss vss sg13_lv_nmos w=2u l=2u         ; nbias unit
xmdownb drive nbias vss vss sg13_lv_nmos w=1u l=2u         ; half unit, 1.5 uA sink

* SCHMITT TRIGGER
* drive crosses mid-rail at under 1 mV/ns on the slowest ramp. The Schmitt's own feedback pair snaps
* its output once drive reaches its threshold, so out has a fast edge at every ramp rate.
xmsp1 spx drive vdd vdd sg13_lv_pmos w=0.3u l=0.13u        ; input stack
xmsp2 outb drive spx vdd sg13_lv_pmos w=0.3u l=0.13u
xmsp3 spx outb vss vdd sg13_lv_pmos w=0.3u l=0.13u         ; feedback
xmsn1 snx drive vss vss sg13_lv_nmos w=0.3u l=0.13u        ; input stack
xmsn2 outb drive snx vss sg13_lv_nmos w=0.3u l=0.13u
xmsn3 snx outb vdd vss sg13_lv_nmos w=0.3u l=0.13u         ; feedback

* OUTPUT
xmoutp out outb vdd vdd sg13_lv_pmos w=1u l=0.13u          ; one-shot input and wire
xmoutn out outb vss vss sg13_lv_nmos w=0.5u l=0.13u        ; one-shot input and wire

* HYSTERESIS
* The offset current pulls the stage node down only while out is high, so the
* rising trip stays at inn and the falling trip moves below it.
xmoffset steer nbias vss vss sg13_lv_nmos w=1u l=10u       ; about 0.19 uA, sets hysteresis
xmsteero stage out steer vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum width, small kick on stage
xmsteerd vdd outb steer vss sg13_lv_nmos w=0.5u l=0.13u    ; offset dumped when out low

* WIRE LOADS
xwstage stage vss cparasitic c=2f                          ; estimate
xwmirror mirror vss cparasitic c=2f                        ; estimate
xwdrive drive vss cparasitic c=1f                          ; estimate
xwout out vss cparasitic c=1f                              ; estimate, inside the block
.ends lfc_comparator
