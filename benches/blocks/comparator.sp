comparator trip point and decision delay against overdrive

* Supply, bias sink and latch clock through a kit delay cell
vdd vdd 0 {vdd}
iref 0 nref 4u
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpd pd 0 0
vlatch latch_source 0 pulse(0 {vdd} 50n 1n 1n 1u 2u)
rlatch latch_source latch_in 50
xlatch latch_in 0 0 vdd vdd latch sky130_fd_sc_hd__dlygate4sd3_1

* Inputs as array top plates at VREF/2, set by bleeders at the operating point,
* so that kickback charge stays on the plates as in the converter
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

* Integrate with Gear at trtol 1, since the trapezoidal default moved the trip point by up to 1.5 mV
.option method=gear trtol=1

.control
set num_threads=1
save v(comp) v(comp_b) v(latch)

* Keep every vector in the constant plot, since each tran opens a new one
let low = -30m
let high = 30m
let step = 0
let middle = 0
let trip = 0
let index = 0
let delays = vector(3)
compose overdrives values 1m 100u 10u

* Bisect the trip point from +-30 mV to 60 nV, comp is high when inp is above inn.
* The latch fires 50 ns in, and the slowest decision here takes about 25 ns.
while step < 20
  let const.middle = (const.low + const.high) / 2
  alter vtest dc = const.middle
  tran 1n 150n 0 2n
  let last = length(v(comp)) - 1
  if v(comp)[last] > v(comp_b)[last]
    let const.high = const.middle
  else
    let const.low = const.middle
  end
  let const.step = const.step + 1
end
let const.trip = (const.low + const.high) / 2
if (low <= -30m) or (high >= 30m)
  echo "Error: the trip point lies outside +-30 mV"
end

* Time the fall of comp from the latch edge with inp below the trip point
while index < 3
  alter vtest dc = const.trip - const.overdrives[const.index]
  tran 1n 150n 0 2n
  let half = vecmax(v(latch)) / 2
  meas tran fired when v(latch)=$&half rise=1
  meas tran decided when v(comp)=$&half fall=last
  let const.delays[const.index] = 1e9 * (decided - fired)
  let const.index = const.index + 1
end
setplot const

* Take tau from the decade between 100 and 10 uV, where the latch regenerates from a small signal
let offset_mv = 1000 * trip
let delay_1mv_ns = delays[0]
let delay_100uv_ns = delays[1]
let delay_10uv_ns = delays[2]
let tau_ns = (delay_10uv_ns - delay_100uv_ns) / ln(10)
let tau_upper_ns = (delay_100uv_ns - delay_1mv_ns) / ln(10)
print offset_mv delay_1mv_ns delay_100uv_ns delay_10uv_ns tau_ns tau_upper_ns
.endc
.end
