Systematic offset from one-sided latch routing
==============================================

The first drawn core took every shared net to one channel on its left side. It passed DRC and LVS, but the match bench on the extracted core without mismatch (`signoff sim signoff/core.toml match --samples 0`) gave an offset of -5.1 mV at tt and -9.4 mV at fast_hot, against -0.02 and 0.25 mV for the schematic. With 30 mismatch samples at fast_hot, the offsets ran from -17.8 to -3.5 mV, so the sigma row still passed at 3.66 mV.

The extracted capacitances showed why. The latch clock coupled 1.31 fF into out1 and 0.18 fF into out2, latchb coupled 0.63 and 2.30 fF, and mid2 to out2 was twice mid1 to out1. Keeping only the wiring capacitance on out1 and out2 in that netlist gave -16.5 mV at fast_hot, so the latch outputs carried most of the imbalance.

The routing is now mirrored like the devices. The first net of each pair (pre1, mid1, out1, dummy, inp) runs to a channel on the left and its partner to the same place in a channel on the right, and nets without a partner reach both channels. Every track spans its whole row, and each pair lies between two tracks of the row's tap net. The gate tracks take each pair in the other order from the source and drain tracks, so neither net always gets the longer stubs. The bench then gave 0.32 mV at tt, 0.09 mV at slow_cold and 0.48 mV at fast_hot on the extracted core (-0.51 mV at tt and -1.03 mV at fast_hot with the pairs in the same order on both sides).
