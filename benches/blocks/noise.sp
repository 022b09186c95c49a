noise comparator input-referred noise from the preamp, latch idle

* Supply, bias sink and idle latch clock through a kit delay cell
vdd vdd 0 {vdd}
iref 0 nref 4u
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpd pd 0 0
vlatch latch_source 0 0
rlatch latch_source latch_in 50
xlatch latch_in 0 0 vdd vdd latch sky130_fd_sc_hd__dlygate4sd3_1

* Inputs as array top plates at VREF/2, set by bleeders at the operating point.
* Capacitors add no noise, and the bleeders' noise lies below 0.01 Hz.
.param array_cap = 23.3p
vcm cm 0 {vref/2}
vtest test cm dc 0 ac 1
cinp test inp {array_cap}
rinp test inp 1e12
cinn cm inn {array_cap}
rinn cm inn 1e12

xbias ibias pd bias vdd 0 bias
xcore inp inn latch comp bias vdd 0 core
xload comp 0 0 vdd vdd comp_b sky130_fd_sc_hd__inv_1

* The sparse solver stays on (no .option klu), since KLU breaks .noise

.control
set num_threads=1

* Integrate the preamp's output noise from 100 Hz to 10 GHz and refer it to the input
* by the gain at 100 Hz. The preamp's own pole closes the band. There is no periodic
* noise analysis, so the latch's noise during regeneration is left out.
noise v(xcore.pre1, xcore.pre2) vtest dec 20 100 10g
let gain_low = abs(noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0])
let noise_mv = 1000 * onoise_total / gain_low
let density_1mhz_nv = 1e9 * noise1.inoise_spectrum[80]
print noise_mv gain_low density_1mhz_nv
.endc
.end
