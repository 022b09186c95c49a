bias mirror leakage in power-down

* Supply, power-down and pin through zero-volt meters
* The pin is held at ground, where the converter's sink mirror pulls it, since that puts
* the whole supply across the open pin switch
vdd vdd 0 {vdd}
vmeter_vdd vdd vdd_bias 0
vpd pd 0 {vdd}
vpin ibias 0 0

xbias ibias pd bias vdd_bias 0 bias

.control
set num_threads=1
save vmeter_vdd#branch vpin#branch v(bias)
tran 10n 2u
meas tran vdd_avg avg vmeter_vdd#branch from=1u to=2u
meas tran pin_avg avg vpin#branch from=1u to=2u
meas tran vbias_pd avg v(bias) from=1u to=2u

* Current into the cell at vdd, and out of it at ibias into the pin's holder
let vdd_leak_na = 1e9 * vdd_avg
let pin_leak_na = 1e9 * pin_avg
print vdd_leak_na pin_leak_na vbias_pd
.endc
.end
