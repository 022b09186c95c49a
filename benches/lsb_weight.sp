lsb_array step weights on Y against the DAC2 unit step on Z, and Y's rest level

* Supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 20

* Input at VREF/2 through the source resistance
vinput vin_source 0 {vref/2}
rinput vin_source vin 1k

* Y released from reset at 0.5 us and sampling ended at 1 us, one clock apart as the logic does
vsample sample_source 0 pulse({vdd} 0 1u 1n 1n 20u 40u)
rsample sample_source sample 50
vreset reset_source 0 pulse({vdd} 0 0.5u 1n 1n 20u 40u)
rreset reset_source reset_ref 50

* Comparator core between Z and Y, preamp on, latch idle
ibias bias 0 4u
xbias_diode1 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_diode2 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vlatch latch_source 0 0
rlatch latch_source latch 50
xcore z y latch comp bias vdd 0 core
xcomp_load comp 0 0 vdd vdd comp_b sky130_fd_sc_hd__inv_1

* Signal array at 0x80 with its switch, and the macro's wiring on Z (benches/wires.inc)
xswitch vin z sample vref vdd 0 sample_switch
cwire_z z 0 2.62f
xdac2 z r7 0 0 0 0 0 0 r0 0 vdd vdd vdd vdd vdd vdd g0 0 vref vdd 0 dac_array
vbit7 r7 0 {vdd}

* Reference array as in the converter, with the dummy switch, the LSB leaf and the wiring on Y
xsampleb sample 0 0 vdd vdd sample_b sky130_fd_sc_hd__inv_1
xdac1 y sample_b 0 0 0 0 0 0 0 sample vdd vdd vdd vdd vdd vdd vdd reset_ref vref vdd 0 dac_array
xdummy y y 0 vref vdd 0 sample_switch
cwire_y y 0 2.61f
xlsb y ref1 ref0 gnd1 gnd0 sample vref vdd 0 lsb_array

* Trials: half plate down from 1.3 to 1.6 us, quarter plate from 1.9 to 2.2 us,
* then DAC2 bit 0 up from 2.5 to 2.8 us
vref1 ref1_source 0 pulse({vdd} 0 1.3u 1n 1n 299n 40u)
vref0 ref0_source 0 pulse({vdd} 0 1.9u 1n 1n 299n 40u)
vbit0 bit0_source 0 pulse(0 {vdd} 2.5u 1n 1n 299n 40u)
rref1 ref1_source ref1 50
rref0 ref0_source ref0 50
rbit0 bit0_source r0 50

* Ground controls, each the complement of its ref line as the logic drives them
xgnd1 ref1 0 0 vdd vdd gnd1 sky130_fd_sc_hd__inv_1
xgnd0 ref0 0 0 vdd vdd gnd0 sky130_fd_sc_hd__inv_1
xgnd_bit0 r0 0 0 vdd vdd g0 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(y) v(z) v(vref_source)
tran 1n 3.1u
linearize v(y) v(z) v(vref_source)

* Take each step against the mean of the levels on either side, which cancels a steady droop
let lsb = v(vref_source)[0] / 256
let y_rest_lsb = (v(y)[1290] - v(vref_source)[0] / 2) / lsb
let half_step = (v(y)[1290] + v(y)[1890]) / 2 - v(y)[1590]
let quarter_step = (v(y)[1890] + v(y)[2490]) / 2 - v(y)[2190]
let unit_step = v(z)[2790] - (v(z)[2490] + v(z)[3090]) / 2

* Weights in LSB8 and as fractions of the DAC2 unit step
let unit_lsb = unit_step / lsb
let half_lsb = half_step / lsb
let quarter_lsb = quarter_step / lsb
let half_weight = half_step / unit_step
let quarter_weight = quarter_step / unit_step
let step_error = abs(half_weight - 0.5)
if abs(quarter_weight - 0.25) > step_error
  let step_error = abs(quarter_weight - 0.25)
end
print y_rest_lsb unit_lsb half_lsb quarter_lsb half_weight quarter_weight step_error

* Give the steps under the names of the 10-bit model's parameters
let lsb1_weight_lsb = half_lsb
let lsb0_weight_lsb = quarter_lsb
print lsb1_weight_lsb lsb0_weight_lsb
.endc
.end
