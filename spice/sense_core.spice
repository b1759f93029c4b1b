* cinfuse sense core: followers, mirrors, packet and comparator

.subckt sense_core vg bl rn hold vth ck b bb sb rb vdd vss
xfollower vg dfuse bl dref rn vss follower_pair
xmirror vdd vss vg dfuse dref hold ipk icn vth pmirror
xpacket ipk icn vth hold b bb vdd vss packet
xcompare hold vth ck vdd vss sb rb strongarm

* WIRE LOADS, ESTIMATES
cw_dfuse dfuse vss 15f
cw_dref dref vss 15f
cw_ipk ipk vss 10f
cw_icn icn vss 10f
.ends sense_core
