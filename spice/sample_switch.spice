* CMOS sampling switch

.subckt sample_switch vin top sample vref vdd vss

* Gate drive, pfet opens first
xgate_inverter sample vss vss vdd vdd pgate sky130_fd_sc_hd__inv_1
xgate_restore pgate vss vss vdd vdd ngate sky130_fd_sc_hd__inv_1

* Transmission gate, triode resistance at slow_cold from tables/ron_slow_cold.csv
* The pair as drawn peaks at 3.0 kOhm near VIN = 0.68 V (switch_ron), under the 4 kOhm that tracking into the array allows
* Fingers follow layout/sample_switch.py, with the junctions of the drawn diffusions
* Top takes only the inner strip of each device, split between its two fingers
* nfet 3/0.5 in two fingers: 0.58 kOhm at VIN = 0 and 1.8 kOhm at 0.56 V, L=0.5 for off leakage
xpass_n vin ngate top vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.6 as=0.3 pd=3.8 ps=1.9
xpass_n_2 vin ngate top vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.6 as=0.3 pd=3.8 ps=1.9
* pfet 12/0.35 in two fingers: 2.2 kOhm at VIN = 0.8 V, n-well at VREF
xpass_p vin pgate top vref sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=2.4 as=1.2 pd=12.8 ps=6.4
xpass_p_2 vin pgate top vref sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=2.4 as=1.2 pd=12.8 ps=6.4

.ends sample_switch
