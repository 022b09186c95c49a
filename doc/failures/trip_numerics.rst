Trip point moved by the integration method
==========================================

The first memory bench (schematic, ngspice's default trapezoidal integration, trtol 7, 2 ns maximum step) gave a trip-point shift of 0.27 mV at slow_cold and 0.65 mV at fast_hot between decisions taken after a full-scale decision of each sign. With a 0.5 ns step the shift at fast_hot grew to 1.8 mV, and a sweep of the input showed decisions that were not monotonic in it. The match bench gave a systematic offset of -0.51, 0.08 and -1.47 mV at tt, slow_cold and fast_hot from one nominal core.

The latch decides within about 0.5 ns of its clock edge, while its firing kicks both preamp outputs up by 0.26 V. Trapezoidal integration rings on that edge, and the step that its error control allows there left errors of several millivolts on the preamp outputs, about 1.5 mV at the input. The circuit itself holds no such memory. With a fixed 50 ps or 25 ps step the two trip points agree within 0.6 uV at both corners, and the nominal offset is 0.016 mV at fast_hot.

Every bench that takes a latch decision (match, memory, convert, wake and the analysis benches) now integrates with Gear at trtol 1. On the memory bench this agrees with the 25 ps runs to 0.6 uV at a twentieth of their CPU time, and the match bench then gives a nominal offset of 0.002, 0.002 and 0.016 mV at tt, slow_cold and fast_hot. A reltol of 1e-4 with the trapezoidal method came within 6 uV of the same figures. convert takes 32 to 36 s instead of 28 s and gives the same codes at tt, slow_cold and fast_hot.
