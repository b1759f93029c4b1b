.subckt controller clk rst_n start single addr3 addr2 addr1 addr0 margin verify confirm
+ b en park rsel vsel ckon sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5
+ sel4 sel3 sel2 sel1 sel0 data15 data14 data13 data12 data11 data10 data9 data8 data7
+ data6 data5 data4 data3 data2 data1 data0 count8 count7 count6 count5 count4 count3
+ count2 count1 count0 busy done marginal15 marginal14 marginal13 marginal12 marginal11
+ marginal10 marginal9 marginal8 marginal7 marginal6 marginal5 marginal4 marginal3
+ marginal2 marginal1 marginal0 vdd vss

* INPUT BRIDGES
* One threshold at mid-supply. A band between in_low and in_high makes every
* edge pass through x, and Verilog takes 0 to x and x to 1 as two rising edges.
ain [ clk rst_n start single addr3 addr2 addr1 addr0 margin verify confirm b ]
+ [ clk_d rst_n_d start_d single_d addr3_d addr2_d addr1_d addr0_d margin_d verify_d
+ confirm_d b_d ]
+ ctrl_in
.model ctrl_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=100p fall_delay=100p

* RTL
* Built by make ctrl. $ROOT is replaced with the project root at run time.
actrl [ clk_d rst_n_d start_d single_d addr3_d addr2_d addr1_d addr0_d margin_d verify_d
+ confirm_d b_d ]
+ [ en_d park_d rsel_d vsel_d ckon_d sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d
+ sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d data15_d
+ data14_d data13_d data12_d data11_d data10_d data9_d data8_d data7_d data6_d data5_d
+ data4_d data3_d data2_d data1_d data0_d count8_d count7_d count6_d count5_d count4_d
+ count3_d count2_d count1_d count0_d busy_d done_d marginal15_d marginal14_d
+ marginal13_d marginal12_d marginal11_d marginal10_d marginal9_d marginal8_d
+ marginal7_d marginal6_d marginal5_d marginal4_d marginal3_d marginal2_d marginal1_d
+ marginal0_d ] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/cinfuse_ctrl.vvp"]
+ delay=100p

* OUTPUT BRIDGES
aout [ en_d park_d rsel_d vsel_d ckon_d sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d
+ sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d data15_d
+ data14_d data13_d data12_d data11_d data10_d data9_d data8_d data7_d data6_d data5_d
+ data4_d data3_d data2_d data1_d data0_d count8_d count7_d count6_d count5_d count4_d
+ count3_d count2_d count1_d count0_d busy_d done_d marginal15_d marginal14_d
+ marginal13_d marginal12_d marginal11_d marginal10_d marginal9_d marginal8_d
+ marginal7_d marginal6_d marginal5_d marginal4_d marginal3_d marginal2_d marginal1_d
+ marginal0_d ]
+ [ en park rsel vsel ckon sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5
+ sel4 sel3 sel2 sel1 sel0 data15 data14 data13 data12 data11 data10 data9 data8 data7
+ data6 data5 data4 data3 data2 data1 data0 count8 count7 count6 count5 count4 count3
+ count2 count1 count0 busy done marginal15 marginal14 marginal13 marginal12 marginal11
+ marginal10 marginal9 marginal8 marginal7 marginal6 marginal5 marginal4 marginal3
+ marginal2 marginal1 marginal0 ] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=200p t_fall=200p

.ends controller
