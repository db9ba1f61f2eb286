.subckt lfc_bias vdd vss ibias nbias en
xmdiode ibias ibias vss vss sg13_lv_nmos w=2u l=2u   ; unit of every nbias copy, 1 uA
xrline ibias nbias vss rppd w=0.5u l=10u b=0       ; about 6 kohm, with xmcap filters kicks from the copies
xmcap vss nbias vss vss sg13_lv_nmos w=4u l=4u      ; line decoupling, gate near threshold
.ends lfc_bias
