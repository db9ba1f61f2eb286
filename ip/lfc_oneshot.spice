.subckt lfc_oneshot vdd vss trig nbias rst pulse en

* INPUT
xmip trigb trig vdd vdd sg13_lv_pmos w=1u l=0.13u       ; input inverter
xmin trigb trig vss vss sg13_lv_nmos w=0.5u l=0.13u     ; input inverter

* STARVED DELAY
* Node hold rises at once with trig and is discharged by one nbias copy after trig falls. The delay cap
* is a MIM: a MOS gate held at vdd in sleep leaked 7.6 nA at ff, 1.32 V, 70 C.
xmup hold trigb vdd vdd sg13_lv_pmos w=1u l=0.13u       ; fast charge, beats xmsnap
xmsw hold trigb tail vss sg13_lv_nmos w=0.5u l=0.13u    ; discharge switch
xmcs tail nbias foot vss sg13_lv_nmos w=2u l=2u         ; 1 uA copy sets tp
xccap hold vss cap_cmim w=3.05u l=3.05u                ; delay cap, 14 fF, sets tp with xmcs
xmsnap hold sense foot vss sg13_lv_nmos w=0.3u l=0.5u   ; weak, snaps hold low once sense flips
xmfoot foot en vss vss sg13_lv_nmos w=1u l=0.13u        ; footer, opens both paths in sleep

* SENSE
xms1p sense hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u    ; small load on hold
xms1n sense hold vss vss sg13_lv_nmos w=0.3u l=0.13u    ; small load on hold
xms2p held sense vdd vdd sg13_lv_pmos w=1u l=0.13u      ; sharpen edge
xms2n held sense vss vss sg13_lv_nmos w=0.5u l=0.13u    ; sharpen edge
xms3p heldb held vdd vdd sg13_lv_pmos w=1u l=0.13u      ; drives both outputs
xms3n heldb held vss vss sg13_lv_nmos w=0.5u l=0.13u    ; drives both outputs

* RST DRIVER
xmrp rst heldb vdd vdd sg13_lv_pmos w=2u l=0.13u        ; switch gate and wire, about 30 fF
xmrn rst heldb vss vss sg13_lv_nmos w=1u l=0.13u        ; switch gate and wire, about 30 fF

* PULSE DRIVER
* pulse = held and arm, so pulse stays low while arm is clear.
xmgp1 pb held vdd vdd sg13_lv_pmos w=0.3u l=0.13u       ; gate
xmgp2 pb arm vdd vdd sg13_lv_pmos w=0.3u l=0.13u        ; gate
xmgn1 pb held gmid vss sg13_lv_nmos w=0.6u l=0.13u      ; gate, series pair
xmgn2 gmid arm vss vss sg13_lv_nmos w=0.6u l=0.13u      ; gate, series pair
xmpp pulse pb vdd vdd sg13_lv_pmos w=1u l=0.13u         ; counter clock pin and wire, about 55 fF
xmpn pulse pb vss vss sg13_lv_nmos w=0.5u l=0.13u       ; counter clock pin and wire, about 55 fF

* ARM LATCH
* In sleep arm is cleared and hold is charged as a high trig would, so rst holds the ramp at vrst.
* arm is set again while en is high by hold low or by trig high. A hold node left high when en
* fell then gives no second pulse at wake-up, and a ramp above vth at power-up sets arm at once.
xmsl1 aset enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u      ; set path, off in sleep
xmsl2 arm held aset vdd sg13_lv_pmos w=0.3u l=0.13u     ; set by hold low
xmsl3 arm trigb aset vdd sg13_lv_pmos w=0.3u l=0.13u    ; set by trig high
xmclr arm enb vss vss sg13_lv_nmos w=0.3u l=0.13u       ; clear in sleep
xmarp armb arm vdd vdd sg13_lv_pmos w=0.15u l=0.13u     ; latch
xmarn armb arm vss vss sg13_lv_nmos w=0.15u l=0.13u     ; latch
xmkp arm armb vdd vdd sg13_lv_pmos w=0.15u l=0.5u       ; weak keeper, clear beats it
xmkn arm armb vss vss sg13_lv_nmos w=0.15u l=1u         ; weak keeper, set path beats it

* SLEEP
xmenp enb en vdd vdd sg13_lv_pmos w=0.15u l=0.13u       ; local inverter
xmenn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u       ; local inverter
xmhold hold en vdd vdd sg13_lv_pmos w=0.3u l=0.13u      ; sleep, hold high as a trig would
.ends lfc_oneshot
