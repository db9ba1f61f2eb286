.subckt lfc_comparator vdd vss inp inn nbias out en

* INPUT STAGE
* Every nbias sink of this stage returns through the footer, which opens in sleep.
xmtaila tail nbias foot vss sg13_lv_nmos w=2u l=2u         ; nbias unit
xmtailb tail nbias foot vss sg13_lv_nmos w=2u l=2u         ; second unit, 2 uA tail
xmfoot foot en vss vss sg13_lv_nmos w=2u l=0.13u           ; footer, about 5 mV at 2.3 uA
xminp stage inp tail vss sg13_lv_nmos w=4u l=1u            ; 4 um2 for offset, W/L 4 for gm
xminn mirror inn tail vss sg13_lv_nmos w=4u l=1u           ; matches xminp
xmloadd mirror mirror vdd vdd sg13_lv_pmos w=0.5u l=0.5u   ; mirror input
xmloado stage mirror vdd vdd sg13_lv_pmos w=0.5u l=0.5u    ; mirror output

* Keep-alive sinks hold the mirror gate near its active level while inn is
* off, so the falling edge does not wait for it to slew down from vdd.
xmkeepd mirror nbias foot vss sg13_lv_nmos w=0.15u l=6u   ; about 0.05 uA, short for a compact cell
xmkeepo stage nbias foot vss sg13_lv_nmos w=0.15u l=6u    ; cancels xmkeepd

* GAIN STAGE
* The stage node's time constant sets most of the rising delay, so its load is one minimum pull-up.
xmup drive stage vdd vdd sg13_lv_pmos w=0.3u l=0.13u       ; 0.04 um2 gate on stage
xmdown drive nbias vss vss sg13_lv_nmos w=1u l=1u          ; about 0.6 uA sink, trip near balance
xmclr drive enb vss vss sg13_lv_nmos w=0.15u l=0.13u       ; sleep, drive low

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
* rising trip stays at inn and the falling trip moves below it. While out is low the source
* rests in triode at steer = 0 V instead of drawing its 0.19 uA from vdd.
xmoffset steer nbias foot vss sg13_lv_nmos w=0.3u l=3u     ; about 0.19 uA, sets hysteresis
xmsteero stage out steer vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum width, small kick on stage

* SLEEP
* en low clears the state instead of fighting the output: stage to vdd turns the pull-up off, drive
* low flips the Schmitt trigger, and the footer stops the tail.
xmenp enb en vdd vdd sg13_lv_pmos w=0.15u l=0.13u          ; local inverter
xmenn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u          ; local inverter
xmset stage en vdd vdd sg13_lv_pmos w=0.15u l=0.13u        ; sleep, stage high

.ends lfc_comparator
