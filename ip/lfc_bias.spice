.subckt lfc_bias vdd vss ibias nbias en
* BIAS
xmdiode ndiode ndiode vss vss sg13_lv_nmos w=2u l=2u   ; unit of every nbias copy, 1 uA
xrline ndiode nbias vss rppd w=0.5u l=10u b=0        ; about 6 kohm, with xmcap filters kicks from the copies
xmcap vss nbias vss vss sg13_lv_nmos w=4u l=4u        ; line decoupling, gate near threshold

* POWER-DOWN
* The pin switch sits outside the diode's loop, so its drop moves the pin and not nbias. It opens both the
* diode and the rppd line from the pin; left on the pin, either would sink the bias source's current in sleep.
* At minimum length these nMOS leak least: 0.3 nA at 0.3 um / 0.13 um against 1.6 nA at 0.25 um length and
* 3.4 nA at 1 um (ff, 70 C, 1.32 V across).
xmpin ibias en ndiode vss sg13_lv_nmos w=0.5u l=0.13u  ; pin switch, 3 to 11 mV at 1 uA
xmoff nbias enb vss vss sg13_lv_nmos w=0.3u l=0.13u    ; nbias to vss, every copy off
xmenp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u       ; en inverter
xmenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u       ; en inverter
.ends lfc_bias
