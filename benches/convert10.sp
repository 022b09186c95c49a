convert six held inputs at 10 bits in one transient

.include $ROOT/spice/asar10.spice
.include $ROOT/benches/wires.inc
.include $ROOT/benches/sar_logic10_cosim.inc
.include $ROOT/benches/source.inc

* Power-down released at 1 us, half a cycle ahead of a rising edge, RES high
vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pd_src pd 50
vres res_src 0 {vdd}
rres res_src res 50

* Held inputs, sampled at 4.25 us and every 6 us after, each changed 1.5 us after its sample
vin_src vin_src 0 pwl(0 537.790m 5.75u 537.790m 5.76u 799.560m 11.75u 799.560m 11.76u 617.310m
+ 17.75u 617.310m 17.76u 374.780m 23.75u 374.780m 23.76u 143.500m 29.75u 143.500m 29.76u 1.120m)
rin vin_src vin 1k

xadc vdd 0 vref vin ibias clk pd res data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc asar10
xload data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc vdd 0 output_load10

* Solve with KLU and integrate with Gear at trtol 1, as in the 8-bit convert bench
.option klu method=gear trtol=1

.control
set num_threads=1
save v(clk) v(pd) v(eoc) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(xadc.z) v(xadc.y) v(xadc.comp)
tran 1n 40u 0 5n
set wr_singlescale
set wr_vecnames
wrdata convert10.txt v(clk) v(pd) v(eoc) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(xadc.z) v(xadc.y) v(xadc.comp)
.endc
.end
