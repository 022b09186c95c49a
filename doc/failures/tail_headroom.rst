Preamp tail out of saturation at slow_cold
==========================================

With a 20/0.5 input pair and a tail of 16/1, the core_headroom bench (schematic, both inputs at 0.4 V) gave a tail VDS - VDSAT of 5 mV at slow_cold. That is the case of design-review finding R2. The pair's VGS there is about 1.1 V, since the pfet_01v8 threshold is near 1.1 V at -40 C (tables/gmid_pfet_01v8_slow_cold.csv). The pair's source therefore rises to 1.5 V and leaves about 0.12 V across the tail.

The tail was made four 8/0.5 units (W/L 64), which brings its VDSAT to 63 mV at slow_cold. The pair was made 28/0.35 (W/L 80, 9.8 um2), which lowers its VGS by about 50 mV while keeping sigma(dVT) at 2.6 mV. The bench then gave 103 mV of margin at slow_cold.
