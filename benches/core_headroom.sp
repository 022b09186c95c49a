core tail headroom with both inputs at VREF/2

* Supplies and bias sink
vdd vdd 0 {vdd}
iref 0 nref 4u
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpd pdsrc 0 0
rpd pdsrc pd 50

* Inputs at VREF/2 through the array's source resistance
vcm cm 0 {vref/2}
vdiff cm inp_src 0
rinp inp_src inp 1k
rinn cm inn 1k

* Latch idle, as between decisions
vlatch latch 0 0

xbias ibias pd bias vdd 0 bias
xcore inp inn latch comp bias vdd 0 core

* Replicas of one tail unit and one pair finger at the core's own node
* voltages, since the extracted core's devices carry no schematic names.
* Same size, same terminal voltages, so the same VDSAT, gm/ID and current
* density; they load no node of the core.
etail_d rep_src 0 xcore.src 0 1
xrep_tail rep_src bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.6 as=1.6 pd=8.4 ps=8.4
epair_s rep_psrc 0 xcore.src 0 1
epair_d rep_pdrain 0 xcore.pre1 0 1
xrep_pair rep_pdrain inp rep_psrc rep_psrc sky130_fd_pr__pfet_01v8 w=7 l=0.35 ad=1.4 as=1.4 pd=7.4 ps=7.4

.control
set num_threads=1
op
let vds_tail = v(vdd) - v(xcore.src)
let vdsat_tail = abs(@m.xrep_tail.msky130_fd_pr__pfet_01v8[vdsat])
let headroom_mv = 1000 * (vds_tail - vdsat_tail)
* Four tail units
let tail_ua = 4e6 * abs(@m.xrep_tail.msky130_fd_pr__pfet_01v8[id])
let pair_gm_id = @m.xrep_pair.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xrep_pair.msky130_fd_pr__pfet_01v8[id])
let pre_cm = v(xcore.pre1)
print vds_tail vdsat_tail headroom_mv tail_ua pair_gm_id pre_cm
let vbias = v(bias)
let vpin = v(ibias)
print vbias vpin

* Preamp gain from a 1 mV differential step
alter vdiff dc = -1m
op
let gain = (v(xcore.pre2) - v(xcore.pre1)) / 1m
print gain
.endc
.end
