wake at 10 bits from power-down with a held input

.include $ROOT/spice/asar10.spice
.include $ROOT/benches/wires.inc
.include $ROOT/benches/sar_logic10_cosim.inc
.include $ROOT/benches/source.inc

* Power-down for 100 us, released half a cycle ahead of a rising edge, RES high
vpd pd_src 0 pwl(0 {vdd} 100u {vdd} 100.001u 0)
rpd pd_src pd 50
vres res_src 0 {vdd}
rres res_src res 50

* Held input, code 688
vin_src vin_src 0 537.790m
rin vin_src vin 1k

xadc vdd 0 vref vin ibias clk pd res data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc asar10
xload data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc vdd 0 output_load10

* Reference top plate left charged, as after a supply glitch
.ic v(xadc.y)=20m

* Solve with KLU and integrate with Gear at trtol 1, as in the convert bench
.option klu method=gear trtol=1

.control
set num_threads=1
save v(clk) v(pd) v(eoc) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
tran 1n 122u 0 20n
set wr_singlescale
set wr_vecnames
wrdata wake10.txt v(clk) v(pd) v(eoc) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
.endc
.end
