sleep current of the 10-bit converter in power-down with the clock running

.include $ROOT/spice/asar10.spice
.include $ROOT/benches/wires.inc
.include $ROOT/spice/sar_logic10.spice
.include $ROOT/benches/source.inc

* Power-down held, RES high, input at full scale
vpd pd_src 0 {vdd}
rpd pd_src pd 50
vres res_src 0 {vdd}
rres res_src res 50
vin_src vin_src 0 799.560m
rin vin_src vin 1k

* Supply and reference currents through zero-volt meters
vmeter_vdd vdd vdd_macro 0
vmeter_ref vref vref_macro 0
xadc vdd_macro 0 vref_macro vin ibias clk pd res data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc asar10
xload data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc vdd 0 output_load10

* Solve with KLU, which is faster here
.option klu

.control
set num_threads=1
save vmeter_vdd#branch vmeter_ref#branch
* Cap the step at 20 ns, as in the 8-bit sleep bench
tran 1n 12u 0 20n
meas tran vdd_avg avg vmeter_vdd#branch from=2u to=12u
meas tran ref_avg avg vmeter_ref#branch from=2u to=12u
let vdd_ua = 1e6 * vdd_avg
let ref_ua = 1e6 * ref_avg
let supply_ua = vdd_ua + ref_ua
print vdd_ua ref_ua supply_ua
.endc
.end
