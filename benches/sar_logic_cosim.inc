* sar_logic d_cosim view

.subckt sar_logic clk pd comp sample reset_ref ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref0
+ gnd7 gnd6 gnd5 gnd4 gnd3 gnd2 gnd1 gnd0 latch data7 data6 data5 data4 data3 data2 data1 data0 eoc vdd vss

* inputs to events, with the RTL's res tied high, since asar8 converts at 8 bits only
ain [%vd(clk vss) %vd(pd vss) %vd(comp vss) %vd(vdd vss)] [clk_d pd_d comp_d res_d] sar_logic_in

* RTL in Icarus, ports in module order with vectors MSB first
alogic [clk_d pd_d comp_d res_d]
+ [sample_d reset_ref_d ref7_d ref6_d ref5_d ref4_d ref3_d ref2_d ref1_d ref0_d
+ gnd7_d gnd6_d gnd5_d gnd4_d gnd3_d gnd2_d gnd1_d gnd0_d latch_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d eoc_d] sar_logic_rtl

* events to outputs
aout [sample_d reset_ref_d ref7_d ref6_d ref5_d ref4_d ref3_d ref2_d ref1_d ref0_d
+ gnd7_d gnd6_d gnd5_d gnd4_d gnd3_d gnd2_d gnd1_d gnd0_d latch_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d eoc_d]
+ [%vd(sample vss) %vd(reset_ref vss) %vd(ref7 vss) %vd(ref6 vss) %vd(ref5 vss) %vd(ref4 vss)
+ %vd(ref3 vss) %vd(ref2 vss) %vd(ref1 vss) %vd(ref0 vss) %vd(gnd7 vss) %vd(gnd6 vss)
+ %vd(gnd5 vss) %vd(gnd4 vss) %vd(gnd3 vss) %vd(gnd2 vss) %vd(gnd1 vss) %vd(gnd0 vss)
+ %vd(latch vss) %vd(data7 vss) %vd(data6 vss) %vd(data5 vss) %vd(data4 vss)
+ %vd(data3 vss) %vd(data2 vss) %vd(data1 vss) %vd(data0 vss) %vd(eoc vss)] sar_logic_out

* One threshold, so that an edge never passes through an unknown state and clocks the RTL twice.
.model sar_logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model sar_logic_out dac_bridge(out_low=0 out_high={vdd})
.model sar_logic_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/sar_logic.vvp"])

.ends sar_logic
