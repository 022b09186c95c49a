dac_array step weight and bit weights with the comparator core as load

* Array geometry, as typed out by scripts/gen_dac_array.py
.param unit_side=6.6 term_side=1.05
.param unit_cap={sw_cap_mim_ca*pow(unit_side + sw_cap_mim_dw*1e6, 2)}
.param term_cap={sw_cap_mim_ca*pow(term_side + sw_cap_mim_dw*1e6, 2)}
vunit_cap unit_cap_ff 0 {1e15*unit_cap}
vterm_cap term_cap_ff 0 {1e15*term_cap}

* Supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 20

* Input at VREF/2 through the source resistance
vinput vin_source 0 {vref/2}
rinput vin_source vin 1k

* Track for 1 us, then hold
vsample sample_source 0 pulse({vdd} 0 1u 1n 1n 20u 40u)
rsample sample_source sample 50
xswitch vin z sample vref vdd 0 sample_switch

* Comparator core, preamp on, latch idle
ibias bias 0 4u
xbias_diode1 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_diode2 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vreference_half y_source 0 {vref/2}
ry y_source y 1k
vlatch latch_source 0 0
rlatch latch_source latch 50
xcore z y latch comp bias vdd 0 core
xcomp_load comp 0 0 vdd vdd comp_b sky130_fd_sc_hd__inv_1

* Signal array, reset held off, with the macro's wiring on Z (benches/wires.inc)
cwire_z z 0 2.62f
xdac z ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref0 gnd7 gnd6 gnd5 gnd4 gnd3 gnd2 gnd1 gnd0 0 vref vdd 0 dac_array

* Codes: 0x80 while tracking, then each bit toggled for 300 ns with 0x80 between
vref7 r7 0 pulse({vdd} 0 5.5u 1n 1n 299n 40u)
vref6 r6 0 pulse(0 {vdd} 4.9u 1n 1n 299n 40u)
vref5 r5 0 pulse(0 {vdd} 4.3u 1n 1n 299n 40u)
vref4 r4 0 pulse(0 {vdd} 3.7u 1n 1n 299n 40u)
vref3 r3 0 pulse(0 {vdd} 3.1u 1n 1n 299n 40u)
vref2 r2 0 pulse(0 {vdd} 2.5u 1n 1n 299n 40u)
vref1 r1 0 pulse(0 {vdd} 1.9u 1n 1n 299n 40u)
vref0 r0 0 pulse(0 {vdd} 1.3u 1n 1n 299n 40u)
rref7 r7 ref7 50
rref6 r6 ref6 50
rref5 r5 ref5 50
rref4 r4 ref4 50
rref3 r3 ref3 50
rref2 r2 ref2 50
rref1 r1 ref1 50
rref0 r0 ref0 50

* Ground controls, the complement of each ref line as the logic drives them
xgnd7 ref7 0 0 vdd vdd gnd7 sky130_fd_sc_hd__inv_1
xgnd6 ref6 0 0 vdd vdd gnd6 sky130_fd_sc_hd__inv_1
xgnd5 ref5 0 0 vdd vdd gnd5 sky130_fd_sc_hd__inv_1
xgnd4 ref4 0 0 vdd vdd gnd4 sky130_fd_sc_hd__inv_1
xgnd3 ref3 0 0 vdd vdd gnd3 sky130_fd_sc_hd__inv_1
xgnd2 ref2 0 0 vdd vdd gnd2 sky130_fd_sc_hd__inv_1
xgnd1 ref1 0 0 vdd vdd gnd1 sky130_fd_sc_hd__inv_1
xgnd0 ref0 0 0 vdd vdd gnd0 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(z) v(vref_source) v(unit_cap_ff) v(term_cap_ff)
tran 1n 6.1u
linearize v(z) v(vref_source) v(unit_cap_ff) v(term_cap_ff)

* Take each weight against the mean of the 0x80 levels on either side
let lsb = v(vref_source)[0] / 256
let weights = vector(8)
let index = 0
while index < 8
  let base = 1290 + 600 * index
  let level = (v(z)[base] + v(z)[base + 600]) / 2
  let weights[index] = abs(v(z)[base + 300] - level) / lsb
  let index = index + 1
end
let w0 = weights[0]
let w1 = weights[1]
let w2 = weights[2]
let w3 = weights[3]
let w4 = weights[4]
let w5 = weights[5]
let w6 = weights[6]
let w7 = weights[7]
let g = 8 * mean(weights) / 255
let gain_error_pct = 100 * (1 - g)

* Find the top-plate parasitic from g = 256 Cu / (255 Cu + Cterm + Cp)
let unit_ff = v(unit_cap_ff)[0]
let cp_ff = 256 * unit_ff / g - 255 * unit_ff - v(term_cap_ff)[0]
print g gain_error_pct w7 w6 w5 w4 w3 w2 w1 w0 cp_ff unit_ff
.endc
.end
