.subckt lfc_channel vdd vss pd_sig pd_amb ibias vth vrst en pulse
xcore vdd vss pd_sig pd_amb vrst rst ramp en lfc_core
xcomparator vdd vss ramp vth nbias trig en lfc_comparator
xoneshot vdd vss trig nbias rst pulse en lfc_oneshot
xbias vdd vss ibias nbias en lfc_bias
.ends lfc_channel
