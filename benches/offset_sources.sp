comparator offset by device pair from threshold sensitivities

* Supply, bias sink and latch clock through a kit buffer
vdd vdd 0 {vdd}
iref 0 nref 4u
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpd pd 0 0
vlatch latch_src 0 pulse(0 {vdd} 200n 1n 1n 250n 1u)
rlatch latch_src latch_in 50
xlatch latch_in 0 0 vdd vdd latch sky130_fd_sc_hd__dlygate4sd3_1

* Inputs at VREF/2, inp offset by vdiff
vcm cm 0 {vref/2}
vdiff inp_src cm 0
rinp inp_src inp 1k
rinn cm inn 1k

xbias ibias pd bias vdd 0 bias
xcore inp inn latch comp bias vdd 0 core
xload comp 0 0 vdd vdd comp_b sky130_fd_sc_hd__inv_1

* Integrate with Gear at trtol 1, as the memory bench does
.option method=gear trtol=1

.control
set num_threads=1
save v(comp) v(comp_b)

* Threshold mismatch constants of the kit's models_global.spice, in V um, and
* the total gate area of one side of each pair, in um2
let kit_nfet = 3.356e-3
let kit_pfet = 5.856e-3
let kit_pfet_lvt = 10.89e-3
let sensitivity = vector(7)
let sigma_vth = vector(7)
let sigma_vth[1] = sqrt(2) * kit_pfet / sqrt(28 * 0.35)
let sigma_vth[2] = sqrt(2) * kit_nfet / sqrt(1.5 * 2)
let sigma_vth[3] = sqrt(2) * kit_nfet / sqrt(1.25 * 2)
let sigma_vth[4] = sqrt(2) * kit_pfet_lvt / sqrt(8 * 1)
let sigma_vth[5] = sqrt(2) * kit_pfet / sqrt(1 * 0.15)
let sigma_vth[6] = sqrt(2) * kit_nfet / sqrt(0.5 * 0.15)
let trip = vector(7)
let group = 0
let low = 0
let high = 0
let step = 0
let shifted = 0

* Shift the threshold of one side of each pair by 1 mV and bisect the trip
* point again. Group 0 is the nominal core. Vectors are made before the first
* run so that the loop updates them in the constant plot.
while group < 7
  if group = 1
    set devices = ( xin1.msky130_fd_pr__pfet_01v8[delvto] xin1_2.msky130_fd_pr__pfet_01v8[delvto] xin1_3.msky130_fd_pr__pfet_01v8[delvto] xin1_4.msky130_fd_pr__pfet_01v8[delvto] )
  end
  if group = 2
    set devices = ( xload1.msky130_fd_pr__nfet_01v8[delvto] xload1_2.msky130_fd_pr__nfet_01v8[delvto] )
  end
  if group = 3
    set devices = ( xcross1.msky130_fd_pr__nfet_01v8[delvto] xcross1_2.msky130_fd_pr__nfet_01v8[delvto] )
  end
  if group = 4
    set devices = ( xlin1.msky130_fd_pr__pfet_01v8_lvt[delvto] xlin1_2.msky130_fd_pr__pfet_01v8_lvt[delvto] )
  end
  if group = 5
    set devices = ( xlp1.msky130_fd_pr__pfet_01v8[delvto] )
  end
  if group = 6
    set devices = ( xln1.msky130_fd_pr__nfet_01v8[delvto] )
  end
  if group > 0
    foreach device $devices
      let shifted = @m.xcore.$device + 1m
      alter @m.xcore.$device = $&shifted
    end
  end
  let low = -20m
  let high = 20m
  let step = 0
  while step < 20
    let middle = (low + high) / 2
    alter vdiff dc = middle
    tran 1n 420n 0 2n
    let last = length(v(comp)) - 1
    if v(comp)[last] > v(comp_b)[last]
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let trip[group] = (low + high) / 2

  * Put the thresholds back
  if group > 0
    foreach device $devices
      let shifted = @m.xcore.$device - 1m
      alter @m.xcore.$device = $&shifted
    end
  end
  let group = group + 1
end

* Offset per millivolt of threshold, and each pair's share of the offset sigma
let sensitivity = (trip - trip[0]) / 1m
let share_mv = 1000 * abs(sensitivity) * sigma_vth
let pair_mv = share_mv[1]
let loads_mv = share_mv[2]
let cross_mv = share_mv[3]
let latch_inputs_mv = share_mv[4]
let latch_pfet_mv = share_mv[5]
let latch_nfet_mv = share_mv[6]
let total_mv = sqrt(7 * mean(share_mv * share_mv))
let pair_gain = sensitivity[1]
let loads_gain = sensitivity[2]
let cross_gain = sensitivity[3]
let latch_inputs_gain = sensitivity[4]
let latch_pfet_gain = sensitivity[5]
let latch_nfet_gain = sensitivity[6]
print pair_gain loads_gain cross_gain latch_inputs_gain latch_pfet_gain latch_nfet_gain
print pair_mv loads_mv cross_mv latch_inputs_mv latch_pfet_mv latch_nfet_mv total_mv
.endc
.end
