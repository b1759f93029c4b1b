read script case: decisions with no b, which must fail
* Digital outputs are driven with known values; no kit models are needed.
.csparam settle_cycles=63 park_cycles=1 free_cycles=20
.param k0=1 k1=1 k2=1 k3=1 k4=1 k5=1 k6=1 k7=1 k8=1 k9=1 k10=1 k11=1 k12=1 k13=1 k14=1 k15=1
vdd vdd 0 1.8
vstart start 0 pwl(0 0 0.9u 0 0.901u 1.8)
vm rm 0 0.275
rm rm 0 25k

* STAND-IN FOR THE DUT NODES
* hold sits at vth but for 2 ns after five clock edges, and b is high but for
* 2 ns at three of the decisions 35 ns later:
* 2 us +200 mV, b low (wrong); 4 us -200 mV, b high (wrong);
* 6 us +60 mV, b low (below the judged input); 7 us +200 mV, b high (right);
* 0.8 us +200 mV, b low, before busy (not judged).
.subckt standin gnd
vhold hold gnd pwl(0 1.0 0.8u 1.0 0.8001u 1.2 0.802u 1.2 0.8021u 1.0
+ 2u 1.0 2.0001u 1.2 2.002u 1.2 2.0021u 1.0 4u 1.0 4.0001u 0.8 4.002u 0.8 4.0021u 1.0
+ 6u 1.0 6.0001u 1.06 6.002u 1.06 6.0021u 1.0 7u 1.0 7.0001u 1.2 7.002u 1.2 7.0021u 1.0)
vvth vth gnd 1.0
.ends
xdut 0 standin

* BUSY, DONE AND DATA
vbusy busy 0 pwl(0 0 1u 0 1.001u 1.8)
vdone done 0 pwl(0 0 8.2u 0 8.201u 1.8)
vd0 data0 0 0
vd1 data1 0 pwl(0 0 7.0u 0 7.001u 1.8)
vd2 data2 0 0
vd3 data3 0 0
vd4 data4 0 0
vd5 data5 0 0
vd6 data6 0 0
vd7 data7 0 0
vd8 data8 0 0
vd9 data9 0 0
vd10 data10 0 0
vd11 data11 0 0
vd12 data12 0 0
vd13 data13 0 0
vd14 data14 0 0
vd15 data15 0 0

* COUNT BUS: 13 AROUND 5.88 US, 9 AROUND 7.96 US
vc0 count0 0 pwl(0 0 5.7u 0 5.701u 1.8 6.0u 1.8 6.001u 0 7.8u 0 7.801u 1.8 8.1u 1.8 8.101u 0)
vc1 count1 0 0
vc2 count2 0 pwl(0 0 5.7u 0 5.701u 1.8 6.0u 1.8 6.001u 0)
vc3 count3 0 pwl(0 0 5.7u 0 5.701u 1.8 6.0u 1.8 6.001u 0 7.8u 0 7.801u 1.8 8.1u 1.8 8.101u 0)
vc4 count4 0 0
vc5 count5 0 0
vc6 count6 0 0
vc7 count7 0 0
vc8 count8 0 0
rload busy 0 1meg

.control
set kfuse = ( 0.7 1.4 1 1 1 1 1 1 1 1 1 1 1 1 1 1 )
set judge = ( 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 )
set first = 0
set last = 1
set ncount = 32
set tail = 30
source ../../benches/read.ngs
echo "errors = $&errors"
.endc
.end
