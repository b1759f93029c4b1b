* cinfuse sense core: followers, mirrors, packet and comparator

.subckt sense_core vg bl rn hold vth ck b bb sb rb ver verb vdd vss
xfollower vg dfuse bl dref rn vss follower_pair
xmirror vdd vss vg dfuse dref hold ipk icn vth ver verb pmirror
* the regulator's sense input joins dump here, where a bench can break the loop
xpacket ipk icn vth hold b bb vdd vss dump dump packet
xcompare hold vth ck vdd vss sb rb strongarm

* WIRE LOADS, ESTIMATES
* The blocks are drawn apart, so the wires between them are not in any layout.
cw_dfuse dfuse vss 15f
cw_dref dref vss 15f
cw_ipk ipk vss 10f
cw_icn icn vss 10f
cw_sb sb vss 5f
cw_rb rb vss 5f
.ends sense_core
