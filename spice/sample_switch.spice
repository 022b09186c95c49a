* CMOS sampling switch

.subckt sample_switch vin top sample vref vdd vss

* Gate drive, pfet opens first
xgate_inverter sample vss vss vdd vdd pgate sky130_fd_sc_hd__inv_1
xgate_restore pgate vss vss vdd vdd ngate sky130_fd_sc_hd__inv_1

* Transmission gate, triode resistance at slow_cold from tables/ron_slow_cold.csv
* The pair peaks at 2.9 kOhm near VIN = 0.7 V, under the 4 kOhm that tracking into the array allows
xpass_n vin ngate top vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.58 kOhm at VIN = 0 and 1.8 kOhm at 0.56 V, L=0.5 for off leakage
xpass_p vin pgate top vref sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2.2 kOhm at VIN = 0.8 V, n-well at VREF

.ends sample_switch
