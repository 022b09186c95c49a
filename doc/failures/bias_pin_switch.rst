Bias pin switch starved the mirror
==================================

The first bias block opened the IBIAS pin with a PMOS switch whose gate was PD. With its n-well on VDD the switch sat under about 0.8 V of body bias, and at slow_cold the preamp tail drew 8 nA instead of 8 uA (core_headroom bench, schematic). Moving the n-well to the mirror gate was not enough, because the diode and the switch then stack two PMOS thresholds under VDD. At tt the pin fell to 80 mV and the tail drew 5.4 uA.

The switch is now an NMOS between the mirror gate and the pin, driven by the inverted PD. It works as a cascode when on and leaves no path from VDD to the pin when off. The core_headroom bench then gave 7.8 uA of tail current at tt and 6.6 uA at slow_cold.
