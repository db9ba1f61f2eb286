.subckt lfc_channel vdd vss pd_sig pd_amb ibias vth vrst en pulse
xcore vdd vss pd_sig pd_amb vrst rst ramp en lfc_core
xcomparator vdd vss ramp vth nbias trig en lfc_comparator
xoneshot vdd vss trig nbias rst pulse en lfc_oneshot
xbias vdd vss ibias nbias en lfc_bias

* WIRE LOADS
xwire_ramp ramp vss cparasitic c=20f      ; core to comparator input
xwire_rst rst vss cparasitic c=15f        ; one-shot to reset switch
xwire_trig trig vss cparasitic c=5f
xwire_nbias nbias vss cparasitic c=20f
xwire_vth vth vss cparasitic c=10f
xwire_vrst vrst vss cparasitic c=10f
xwire_sig pd_sig vss cparasitic c=20f     ; pad to mirror
xwire_amb pd_amb vss cparasitic c=20f
xwire_en en vss cparasitic c=20f        ; pin to the four blocks
.ends lfc_channel
