comparator trip point after a full-scale decision of each sign

* Supply, bias sink and latch clock through a kit buffer
vdd vdd 0 {vdd}
iref 0 nref 4u
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpd pd 0 0
vlatch latch_src 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk - 1n} {1/fclk})
rlatch latch_src latch_in 50
xlatch latch_in 0 0 vdd vdd latch sky130_fd_sc_hd__dlygate4sd3_1

* Inputs as array top plates, each coupled through the array's 23.3 pF from a
* stepping source, so kickback charge stays on the plate as in the converter.
* The bleeders only set the operating point. inp holds vtest from the start,
* steps by full_scale for the first decision and returns to vtest as the latch
* resets, so the gate capacitance's share of the step cancels.
.param array_cap = 23.3p full_scale = 0.4
vcm cm 0 {vref/2}
vtest test cm 0
vfull full test pwl(0 0 10n 0 11n {full_scale} {1/fclk} {full_scale} {1/fclk + 1n} 0)
cinp full inp {array_cap}
rinp full inp 1e12
cinn cm inn {array_cap}
rinn cm inn 1e12

xbias ibias pd bias vdd 0 bias
xcore inp inn latch comp bias vdd 0 core
xload comp 0 0 vdd vdd comp_b sky130_fd_sc_hd__inv_1

* Integrate with Gear at trtol 1. The latch decides within 0.5 ns while its
* firing kicks both preamp outputs by 0.26 V, and the default trapezoidal
* setting moved the trip point by up to 1.5 mV from one run to the next.
.option method=gear trtol=1

.control
set num_threads=1
save v(comp) v(comp_b) v(xcore.pre1) v(xcore.pre2)

* Bisect the trip point of the second decision, after a full-scale first one
* of each sign. The latch fires at 0.25 us on the full-scale input and at
* 0.75 us on vtest. comp is high when inp is above inn, and the run stops
* 5 ns before the latch resets at 1 us.
let trips = vector(2)
let sign = 0
while sign < 2
  if sign = 0
    alterparam full_scale = 0.4
  else
    alterparam full_scale = -0.4
  end
  reset
  let low = -20m
  let high = 20m
  let step = 0
  while step < 20
    let middle = (low + high) / 2
    alter vtest dc = middle
    tran 1n 995n 0 2n
    let last = length(v(comp)) - 1
    if v(comp)[last] > v(comp_b)[last]
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let trips[sign] = 1000 * (low + high) / 2
  let sign = sign + 1
end
let trip_after_high_mv = trips[0]
let trip_after_low_mv = trips[1]
let memory_mv = abs(trip_after_high_mv - trip_after_low_mv)

* Report how far the latch reset drives the preamp outputs below ground
let pre_low_v = vecmin(v(xcore.pre1))
if vecmin(v(xcore.pre2)) < pre_low_v
  let pre_low_v = vecmin(v(xcore.pre2))
end
print trip_after_high_mv trip_after_low_mv memory_mv pre_low_v
.endc
.end
