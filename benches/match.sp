match comparator trip point by bisection

* Supply and latch clock through a kit buffer
vdd vdd 0 {vdd}
vlatch latch_src 0 pulse(0 {vdd} 200n 1n 1n 250n 1u)
rlatch latch_src latch_in 50
xlatch latch_in 0 0 vdd vdd latch sky130_fd_sc_hd__dlygate4sd3_1

* Inputs at VREF/2, inp offset by vdiff
vcm cm 0 {vref/2}
vdiff inp_src cm 0
rinp inp_src inp 1k
rinn cm inn 1k

* Bias diode as in the bias block, two units of the tail's four, fed 4 uA here
* so the deck needs no block but the core
ibias bias 0 4u
xdiode1 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiode2 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

xcore inp inn latch comp bias vdd 0 core
xload comp 0 0 vdd vdd comp_b sky130_fd_sc_hd__inv_1

* Gear at trtol 1: the trapezoidal default moved the trip point by up to
* 1.5 mV (doc/failures/trip_numerics.rst)
.option method=gear trtol=1

.control
set num_threads=1
save v(comp) v(comp_b)
let low = -30m
let high = 30m
let step = 0
* Bisect on the sign of the decision, comp is high when inp is above inn
while step < 14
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
let offset_mv = 1000 * (low + high) / 2
print offset_mv
.endc
.end
