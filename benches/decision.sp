comparator decision delay against overdrive

* Supply, bias sink and latch clock through a kit buffer
vdd vdd 0 {vdd}
iref 0 nref 4u
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpd pd 0 0
vlatch latch_src 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk - 1n} {1/fclk})
rlatch latch_src latch_in 50
xlatch latch_in 0 0 vdd vdd latch sky130_fd_sc_hd__dlygate4sd3_1

* Inputs as array top plates, set by bleeders at the operating point
.param array_cap = 23.3p
vcm cm 0 {vref/2}
vtest test cm 0
cinp test inp {array_cap}
rinp test inp 1e12
cinn cm inn {array_cap}
rinn cm inn 1e12

xbias ibias pd bias vdd 0 bias
xcore inp inn latch comp bias vdd 0 core
xload comp 0 0 vdd vdd comp_b sky130_fd_sc_hd__inv_1

* Integrate with Gear at trtol 1, as the memory bench does
.option method=gear trtol=1

.control
set num_threads=1
save v(comp) v(comp_b) v(latch)

* Keep every vector in the constant plot, since each tran opens a new one
let overdrives = vector(4)
let delays = vector(4)
let index = 0
let trip = 0
let trip_mv = 0
let overdrives[0] = 1m
let overdrives[1] = 100u
let overdrives[2] = 10u
let overdrives[3] = 1u

* Find the trip point to a fraction of a nanovolt
let low = -10m
let high = 10m
let step = 0
while step < 36
  let middle = (low + high) / 2
  alter vtest dc = middle
  tran 1n 495n 0 2n
  let last = length(v(comp)) - 1
  if v(comp)[last] > v(comp_b)[last]
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let const.trip = (low + high) / 2
let const.trip_mv = 1000 * trip

* Time the last fall of comp from the latch edge, inp below the trip point
while index < 4
  alter vtest dc = trip - overdrives[index]
  tran 1n 495n 0 2n
  let half = vecmax(v(latch)) / 2
  meas tran fired when v(latch)=$&half rise=1
  meas tran decided when v(comp)=$&half fall=last
  let const.delays[index] = 1e9 * (decided - fired)
  let const.index = index + 1
end
setplot const
let delay_1mv_ns = delays[0]
let delay_100uv_ns = delays[1]
let delay_10uv_ns = delays[2]
let delay_1uv_ns = delays[3]

* Extrapolate to the capturing clock edge 248 ns after the latch fires, with
* the regeneration time constant from 100 uV to 10 uV. The decade below lies
* at ngspice's 1 uV node tolerance and is printed only.
let tau_ns = (delay_10uv_ns - delay_100uv_ns) / ln(10)
let window_log10_v = -5 - (248 - delay_10uv_ns) / (tau_ns * ln(10))
print trip_mv delay_1mv_ns delay_100uv_ns delay_10uv_ns delay_1uv_ns tau_ns window_log10_v
.endc
.end
