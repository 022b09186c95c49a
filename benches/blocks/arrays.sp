arrays DAC2 group weights, Y and the sampling pedestal, wired as in the converter

* Supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 20

* Bias current sunk from the pin by an NMOS mirror
iref 0 nref 4u
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpower_down pd_source 0 0
rpower_down pd_source pd 50

* Nine inputs, 0 to 0.8 V in steps of 0.1 V, each set as its sampling starts
vinput vin_source 0 pwl(0 0 1.6u 0 1.601u 0.1 3.2u 0.1 3.201u 0.2 5.1u 0.2 5.101u 0.3
+ 8.5u 0.3 8.501u 0.4 10.4u 0.4 10.401u 0.5 12u 0.5 12.001u 0.6 13.6u 0.6 13.601u 0.7
+ 15.2u 0.7 15.201u 0.8)
rinput vin_source vin 1k

* Sample for 1 us, reset_ref high for its first half, as in the logic's states (1, 6) and (1, 7).
* The switch opens at 1.0, 2.6, 4.2, 6.1, 9.5, 11.4, 13.0, 14.6 and 16.2 us.
vsample sample_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 1.6u 0 1.601u {vdd} 2.6u {vdd} 2.601u 0
+ 3.2u 0 3.201u {vdd} 4.2u {vdd} 4.201u 0 5.1u 0 5.101u {vdd} 6.1u {vdd} 6.101u 0
+ 8.5u 0 8.501u {vdd} 9.5u {vdd} 9.501u 0 10.4u 0 10.401u {vdd} 11.4u {vdd} 11.401u 0
+ 12u 0 12.001u {vdd} 13u {vdd} 13.001u 0 13.6u 0 13.601u {vdd} 14.6u {vdd} 14.601u 0
+ 15.2u 0 15.201u {vdd} 16.2u {vdd} 16.201u 0)
vreset reset_source 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 1.6u 0 1.601u {vdd} 2.1u {vdd} 2.101u 0
+ 3.2u 0 3.201u {vdd} 3.7u {vdd} 3.701u 0 5.1u 0 5.101u {vdd} 5.6u {vdd} 5.601u 0
+ 8.5u 0 8.501u {vdd} 9u {vdd} 9.001u 0 10.4u 0 10.401u {vdd} 10.9u {vdd} 10.901u 0
+ 12u 0 12.001u {vdd} 12.5u {vdd} 12.501u 0 13.6u 0 13.601u {vdd} 14.1u {vdd} 14.101u 0
+ 15.2u 0 15.201u {vdd} 15.7u {vdd} 15.701u 0)
rsample sample_source sample_in 50
rreset reset_source reset_in 50
xsample_driver sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_1
xreset_driver reset_in 0 0 vdd vdd reset_ref sky130_fd_sc_hd__buf_1

* DAC2 codes, 0x80 while sampling and for 300 ns after each opening, then for 300 ns each:
*   0.0 V  FF               0.4 V  7F 80
*   0.1 V  E0               0.5 V  60
*   0.2 V  C0 BF            0.6 V  40
*   0.3 V  9F A0 B0 B8 BC BE BF    0.7 V  20
*                           0.8 V  00
vref7 r7 0 pwl(0 {vdd} 9.8u {vdd} 9.801u 0 10.1u 0 10.101u {vdd} 11.7u {vdd} 11.701u 0 12u 0 12.001u {vdd}
+ 13.3u {vdd} 13.301u 0 13.6u 0 13.601u {vdd} 14.9u {vdd} 14.901u 0 15.2u 0 15.201u {vdd}
+ 16.5u {vdd} 16.501u 0)
vref6 r6 0 pwl(0 0 1.3u 0 1.301u {vdd} 1.6u {vdd} 1.601u 0 2.9u 0 2.901u {vdd} 3.2u {vdd} 3.201u 0
+ 4.5u 0 4.501u {vdd} 4.8u {vdd} 4.801u 0 9.8u 0 9.801u {vdd} 10.1u {vdd} 10.101u 0
+ 11.7u 0 11.701u {vdd} 12u {vdd} 12.001u 0 13.3u 0 13.301u {vdd} 13.6u {vdd} 13.601u 0)
vref5 r5 0 pwl(0 0 1.3u 0 1.301u {vdd} 1.6u {vdd} 1.601u 0 2.9u 0 2.901u {vdd} 3.2u {vdd} 3.201u 0
+ 4.8u 0 4.801u {vdd} 5.1u {vdd} 5.101u 0 6.7u 0 6.701u {vdd} 8.5u {vdd} 8.501u 0
+ 9.8u 0 9.801u {vdd} 10.1u {vdd} 10.101u 0 11.7u 0 11.701u {vdd} 12u {vdd} 12.001u 0
+ 14.9u 0 14.901u {vdd} 15.2u {vdd} 15.201u 0)
vref4 r4 0 pwl(0 0 1.3u 0 1.301u {vdd} 1.6u {vdd} 1.601u 0 4.8u 0 4.801u {vdd} 5.1u {vdd} 5.101u 0
+ 6.4u 0 6.401u {vdd} 6.7u {vdd} 6.701u 0 7u 0 7.001u {vdd} 8.5u {vdd} 8.501u 0
+ 9.8u 0 9.801u {vdd} 10.1u {vdd} 10.101u 0)
vref3 r3 0 pwl(0 0 1.3u 0 1.301u {vdd} 1.6u {vdd} 1.601u 0 4.8u 0 4.801u {vdd} 5.1u {vdd} 5.101u 0
+ 6.4u 0 6.401u {vdd} 6.7u {vdd} 6.701u 0 7.3u 0 7.301u {vdd} 8.5u {vdd} 8.501u 0
+ 9.8u 0 9.801u {vdd} 10.1u {vdd} 10.101u 0)
vref2 r2 0 pwl(0 0 1.3u 0 1.301u {vdd} 1.6u {vdd} 1.601u 0 4.8u 0 4.801u {vdd} 5.1u {vdd} 5.101u 0
+ 6.4u 0 6.401u {vdd} 6.7u {vdd} 6.701u 0 7.6u 0 7.601u {vdd} 8.5u {vdd} 8.501u 0
+ 9.8u 0 9.801u {vdd} 10.1u {vdd} 10.101u 0)
vref1 r1 0 pwl(0 0 1.3u 0 1.301u {vdd} 1.6u {vdd} 1.601u 0 4.8u 0 4.801u {vdd} 5.1u {vdd} 5.101u 0
+ 6.4u 0 6.401u {vdd} 6.7u {vdd} 6.701u 0 7.9u 0 7.901u {vdd} 8.5u {vdd} 8.501u 0
+ 9.8u 0 9.801u {vdd} 10.1u {vdd} 10.101u 0)
vref0 r0 0 pwl(0 0 1.3u 0 1.301u {vdd} 1.6u {vdd} 1.601u 0 4.8u 0 4.801u {vdd} 5.1u {vdd} 5.101u 0
+ 6.4u 0 6.401u {vdd} 6.7u {vdd} 6.701u 0 8.2u 0 8.201u {vdd} 8.5u {vdd} 8.501u 0
+ 9.8u 0 9.801u {vdd} 10.1u {vdd} 10.101u 0)
rref7 r7 ref7_in 50
rref6 r6 ref6_in 50
rref5 r5 ref5_in 50
rref4 r4 ref4_in 50
rref3 r3 ref3_in 50
rref2 r2 ref2_in 50
rref1 r1 ref1_in 50
rref0 r0 ref0_in 50

* Plate controls from kit cells, gnd the complement of ref as the logic drives them
xref7 ref7_in 0 0 vdd vdd ref7 sky130_fd_sc_hd__buf_1
xref6 ref6_in 0 0 vdd vdd ref6 sky130_fd_sc_hd__buf_1
xref5 ref5_in 0 0 vdd vdd ref5 sky130_fd_sc_hd__buf_1
xref4 ref4_in 0 0 vdd vdd ref4 sky130_fd_sc_hd__buf_1
xref3 ref3_in 0 0 vdd vdd ref3 sky130_fd_sc_hd__buf_1
xref2 ref2_in 0 0 vdd vdd ref2 sky130_fd_sc_hd__buf_1
xref1 ref1_in 0 0 vdd vdd ref1 sky130_fd_sc_hd__buf_1
xref0 ref0_in 0 0 vdd vdd ref0 sky130_fd_sc_hd__buf_1
xgnd7 ref7_in 0 0 vdd vdd gnd7 sky130_fd_sc_hd__inv_1
xgnd6 ref6_in 0 0 vdd vdd gnd6 sky130_fd_sc_hd__inv_1
xgnd5 ref5_in 0 0 vdd vdd gnd5 sky130_fd_sc_hd__inv_1
xgnd4 ref4_in 0 0 vdd vdd gnd4 sky130_fd_sc_hd__inv_1
xgnd3 ref3_in 0 0 vdd vdd gnd3 sky130_fd_sc_hd__inv_1
xgnd2 ref2_in 0 0 vdd vdd gnd2 sky130_fd_sc_hd__inv_1
xgnd1 ref1_in 0 0 vdd vdd gnd1 sky130_fd_sc_hd__inv_1
xgnd0 ref0_in 0 0 vdd vdd gnd0 sky130_fd_sc_hd__inv_1

* Latch clock idle, through the last delay cell of the top level
vlatch latch_source 0 0
rlatch latch_source latch_in 50
xdelay latch_in 0 0 vdd vdd latch_late sky130_fd_sc_hd__dlygate4sd3_1

* Converter top from here down, without the logic
xcore z y latch_late comp bias vdd 0 core
xbias ibias pd bias vdd 0 bias
xcomp_load comp 0 0 vdd vdd comp_b sky130_fd_sc_hd__inv_1

xdac2 z ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref0
+ gnd7 gnd6 gnd5 gnd4 gnd3 gnd2 gnd1 gnd0 0 vref vdd 0 dac_array

xsampleb sample 0 0 vdd vdd sample_b sky130_fd_sc_hd__inv_1
xdac1 y sample_b 0 0 0 0 0 0 0
+ sample vdd vdd vdd vdd vdd vdd vdd reset_ref vref vdd 0 dac_array

xswitch vin z sample vref vdd 0 sample_switch
xdummy y y 0 vref vdd 0 sample_switch

* The macro's wiring between the blocks, as in benches/wires.inc
cwire_z z 0 2.62f
cwire_y y 0 2.61f
cwire_comp comp 0 11.0f
cwire_latch latch_late 0 3.24f
cwire_sample sample 0 80.6f
cwire_reset reset_ref 0 11.3f
cwire_bias bias 0 1.91f

* Resolve the pedestal, a fraction of a millivolt, which moves by 0.1 mV at the default reltol
.option reltol=1e-4

.control
set num_threads=1
save v(z) v(y) v(vin_source) v(vref_source)
tran 10n 16.8u 0 10n
let lsb = v(vref_source)[0] / 256
let difference = v(z) - v(y)
let held = v(z) - v(vin_source)

* Read Z - Y 10 ns before each code change: 0x80 after the nine openings, the nine codes
* near Y, then BF after 0.2 V, 9F B0 B8 BC BE BF after 0.3 V and 7F after 0.4 V
compose instants values 1.29u 2.89u 4.49u 6.39u 9.79u 11.69u 13.29u 14.89u 16.49u
+ 1.59u 3.19u 4.79u 6.99u 10.39u 11.99u 13.59u 15.19u 16.79u
+ 5.09u 6.69u 7.29u 7.59u 7.89u 8.19u 8.49u 10.09u
let count = length(instants)
let levels = vector(count)
let helds = vector(count)
let index = 0
while index < count
  let instant = instants[index]
  meas tran level find difference at=$&instant
  meas tran held_level find held at=$&instant
  let levels[index] = level
  let helds[index] = held_level
  unlet level
  unlet held_level
  let index = index + 1
end
meas tran y_level find v(y) at=10.39u

* Step bits 4 to 0 up from 0xA0 with Z 0 to 0.1 V above Y
let weights = vector(8)
let weights[4] = (levels[20] - levels[12]) / lsb
let weights[3] = (levels[21] - levels[20]) / lsb
let weights[2] = (levels[22] - levels[21]) / lsb
let weights[1] = (levels[23] - levels[22]) / lsb
let weights[0] = (levels[24] - levels[23]) / lsb

* Take bits 5 to 7 from their carry steps (A0 to 9F, C0 to BF, 80 to 7F), each taken
* within 1 LSB of Y. A full-size step of these bits swings Z by up to 0.4 V across a load
* that is not linear, and such steps missed the mid-scale carry step by 0.07 LSB.
let lower = weights[4] + weights[3] + weights[2] + weights[1] + weights[0]
let weights[5] = (levels[12] - levels[19]) / lsb + lower
let lower = lower + weights[5]
let weights[6] = (levels[11] - levels[18]) / lsb + lower
let lower = lower + weights[6]
let weights[7] = ((levels[4] + levels[13]) / 2 - levels[25]) / lsb + lower
let weight7_lsb = weights[7]
let weight6_lsb = weights[6]
let weight5_lsb = weights[5]
let weight4_lsb = weights[4]
let weight3_lsb = weights[3]
let weight2_lsb = weights[2]
let weight1_lsb = weights[1]
let weight0_lsb = weights[0]
let y_lsb = y_level / lsb
print weight7_lsb weight6_lsb weight5_lsb weight4_lsb weight3_lsb weight2_lsb weight1_lsb weight0_lsb y_lsb

* Take the mid-scale step (80 to 7F) against the lower bits' sum plus one, negative when narrow
let midscale_step_lsb = weights[7] - lower - 1
print midscale_step_lsb

* Take the pedestal at each input as Z - Y at its code near Y, less what VIN, the weights
* and Y give. It holds the switch's charge injection, the kick of DAC1's MSB step through
* the core and what the load's non-linearity leaves. Z held minus VIN 290 ns after each
* opening is printed beside it.
compose codes values 255 224 192 160 128 96 64 32 0
let point = 0
while point < 9
  let code = codes[point]
  let linear = point * 0.1 / lsb - y_lsb
  let bit = 0
  while bit < 8
    let on = floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1))
    if bit = 7
      let on = on - 1
    end
    let linear = linear + weights[bit] * on
    let bit = bit + 1
  end
  let pedestal = 1000 * (levels[point + 9] - linear * lsb)
  let held_pedestal = 1000 * helds[point]
  echo "pedestal_0v{$&point}_mv = $&pedestal"
  echo "held_0v{$&point}_mv = $&held_pedestal"
  let point = point + 1
end
.endc
.end
