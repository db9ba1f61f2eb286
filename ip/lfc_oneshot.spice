.subckt lfc_oneshot vdd vss trig nbias rst pulse en

* INPUT
xmip trigb trig vdd vdd sg13_lv_pmos w=1u l=0.13u       ; input inverter
xmin trigb trig vss vss sg13_lv_nmos w=0.5u l=0.13u     ; input inverter

* STARVED DELAY
* Node hold rises at once with trig and is discharged by one nbias copy after trig falls.
xmup hold trigb vdd vdd sg13_lv_pmos w=1u l=0.13u       ; fast charge, beats xmsnap
xmsw hold trigb tail vss sg13_lv_nmos w=0.5u l=0.13u    ; discharge switch
xmcs tail nbias vss vss sg13_lv_nmos w=2u l=2u          ; 1 uA copy sets tp
xmcap vss hold vss vss sg13_lv_nmos w=2u l=2u           ; delay cap, sets tp with xmcs
xmsnap hold sense vss vss sg13_lv_nmos w=0.3u l=0.5u    ; weak, snaps hold low once sense flips
xwhold hold vss cparasitic c=2f                         ; wire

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
xmpp pulse heldb vdd vdd sg13_lv_pmos w=1u l=0.13u      ; counter clock pin and wire, about 55 fF
xmpn pulse heldb vss vss sg13_lv_nmos w=0.5u l=0.13u    ; counter clock pin and wire, about 55 fF
.ends lfc_oneshot
