* cinfuse fuse read path

.subckt cinfuse vdd vss ibias clk rst_n start single addr3 addr2 addr1 addr0 margin verify confirm
+ f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ count8 count7 count6 count5 count4 count3 count2 count1 count0 busy done
+ marginal15 marginal14 marginal13 marginal12 marginal11 marginal10 marginal9 marginal8
+ marginal7 marginal6 marginal5 marginal4 marginal3 marginal2 marginal1 marginal0

* BIAS AND COLUMN
xreplica ibias en_a vdd vss replica_bias
xref rn rsel_a vsel_a vss ref_leg
xcolumn bl park_a s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vss fuse_column

* LOOP
* In a verify read vsel_a switches half of each mirror master out, and rsel_a
* is its complement.
xcore ibias bl rn hold vth ck b bb sb rb vsel_a rsel_a vdd vss sense_core
xcaps hold vth en_a vss vdd hold_caps
xlatch sb rb vdd vss q qb sr_latch
xretime q ck en_a vdd vss b bb retime
xclock clk ckon vdd vss ck clkbuf

* CONTROL
xdrive c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 cpark cen crsel cvsel vdd vss
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 park_a en_a rsel_a vsel_a sel_driver
xcontrol ck rst_n start single addr3 addr2 addr1 addr0 margin verify confirm b cen cpark crsel cvsel ckon
+ c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ count8 count7 count6 count5 count4 count3 count2 count1 count0 busy done
+ marginal15 marginal14 marginal13 marginal12 marginal11 marginal10 marginal9 marginal8
+ marginal7 marginal6 marginal5 marginal4 marginal3 marginal2 marginal1 marginal0 vdd vss controller
.ends cinfuse
