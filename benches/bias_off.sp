* BIAS GENERATOR OFF
* On the chip the bias generator's output is at vss while it is off, so the pin starts each wake-up at
* 0 V and charges for about 0.8 us. Left to the 10 Mohm, the pin would sit at vdd through the sleep and
* dump its charge into the diode at wake-up, which brings nbias back at once.
sgen ibias 0 0 en_src swgen
.model swgen sw(vt={-0.5*vsup} vh=0 ron=1k roff=1e15)
