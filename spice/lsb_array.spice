* Half and quarter LSB capacitors on Y, with the rest-level trim

.subckt lsb_array top ref1 ref0 gnd1 gnd0 sample vref vdd vss

* Drivers as for the array's bit 0: pfet_01v8_lvt at 74 kOhm a square (VSG = VREF) and
* nfet_01v8 at 5.0 kOhm a square at slow_cold, from tables/ron_slow_cold.csv
* Half-unit driver
xref_inverter1 ref1 vss vss vdd vdd pgate1 sky130_fd_sc_hd__inv_1
xgnd_buffer1 gnd1 vss vss vdd vdd ngate1 sky130_fd_sc_hd__buf_1
xpull_up1 plate1 pgate1 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.168 as=0.168 pd=1.64 ps=1.64 $ minimum, 62 kOhm, 3 ns into half a unit
xpull_down1 plate1 ngate1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64 $ minimum

* Quarter-unit driver
xref_inverter0 ref0 vss vss vdd vdd pgate0 sky130_fd_sc_hd__inv_1
xgnd_buffer0 gnd0 vss vss vdd vdd ngate0 sky130_fd_sc_hd__buf_1
xpull_up0 plate0 pgate0 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.168 as=0.168 pd=1.64 ps=1.64 $ minimum, 1.5 ns
xpull_down0 plate0 ngate0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64 $ minimum

* Trim driver, plate at ground while sampling and at VREF after
xtrim_buffer sample vss vss vdd vdd trim_gate sky130_fd_sc_hd__buf_1
xtrim_up trim trim_gate vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.168 as=0.168 pd=1.64 ps=1.64 $ minimum, steps once a conversion
xtrim_down trim trim_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64 $ minimum

* MIM sides from C = sw_cap_mim_ca (w + sw_cap_mim_dw)^2, 2.0 fF/um2 and 0.15 um at tt,
* against the array unit of 6.6 um (91.1 fF)
xhalf top plate1 sky130_fd_pr__cap_mim_m3_1 w=4.62 l=4.62 $ 45.51 fF, with 1.76 fF of wiring half the unit's step at tt
xquarter top plate0 sky130_fd_pr__cap_mim_m3_1 w=3.21 l=3.21 $ 22.58 fF, with 1.07 fF of wiring a quarter of it
* The trim is drawn as the half plate, 25 fF short of the leaf's 72.8 fF load on Y at tt, so Y rests
* 0.14 LSB8 (0.44 mV) below DAC1's own level. That takes out most of the converter's fixed error
* (doc/failures/y_rest_trim.rst).
xtrim top trim sky130_fd_pr__cap_mim_m3_1 w=4.62 l=4.62 $ 45.51 fF and 1.76 fF of wiring

.ends lsb_array
