run power of the 10-bit converter over one conversion

.include $ROOT/spice/asar10.spice
.include $ROOT/benches/wires.inc
.include $ROOT/spice/sar_logic10.spice
.include $ROOT/benches/source.inc

* Power-down released at 0.5 us, half a cycle ahead of a rising edge, RES high
vpd pd_src 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rpd pd_src pd 50
vres res_src 0 {vdd}
rres res_src res 50

* Held input, code 688
vin_src vin_src 0 537.790m
rin vin_src vin 1k

* Supply and reference currents through zero-volt meters
vmeter_vdd vdd vdd_macro 0
vmeter_ref vref vref_macro 0
xadc vdd_macro 0 vref_macro vin ibias clk pd res data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc asar10
xload data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc vdd 0 output_load10

* Resolve the flip-flops' clock edges, as in the 8-bit run bench
.option klu trtol=1

.control
set num_threads=1
save v(clk) v(pd) v(eoc) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(vdd) v(vref_macro) vmeter_vdd#branch vmeter_ref#branch
tran 1n 15.3u 0 20n

* Average over the one conversion of twelve cycles that follows the first code,
* from the rise of the first eoc at 8.75 us, so that the long first sample is left out
let vdd_power = v(vdd) * vmeter_vdd#branch
let ref_power = v(vref_macro) * vmeter_ref#branch
meas tran vdd_avg avg vdd_power from=8.75u to=14.75u
meas tran ref_avg avg ref_power from=8.75u to=14.75u
let vdd_uw = 1e6 * vdd_avg
let ref_uw = 1e6 * ref_avg
let power_uw = vdd_uw + ref_uw
print vdd_uw ref_uw power_uw
set wr_singlescale
set wr_vecnames
wrdata run10.txt v(clk) v(pd) v(eoc) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
.endc
.end
