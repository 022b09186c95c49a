Y's rest level trimmed against the converter's fixed error
==========================================================

The first lsb_array carried a trim capacitor equal to the leaf's own load on Y (70.3 fF of MIM and 2.4 fF of wiring against 72.8 fF), so that Y rested where DAC1 alone puts it. With it, convert10 read five of the six held inputs one code low at tt (687, 1022, 789, 478, 183 and 0 against 688, 1023, 790, 479, 183 and 1) and read 799.560 mV as 1021 at slow_cold, two codes low, so the row failed there. The residuals of the same runs showed Z - Y at each closest decision 0.1 to 0.7 mV below the ideal at tt and slow_cold, and the comparator needs a further +0.27 mV (tt) and +0.11 mV (slow_cold) of systematic offset to trip. Together they shifted every threshold up by 0.4 to 0.9 mV at tt, more than one 10-bit LSB at the top of the range at slow_cold. The same shift costs asar8 only a quarter of its LSB. Part of it came with the redrawn array of `doc/failures/array_midscale_step.rst`, whose larger bit 7 share of coupling moved the 8-bit residual of 537.790 mV at tt from +0.22 to -0.22 mV.

The trim is now drawn as the half plate (45.5 fF of MIM and 1.8 fF of wiring), 25 fF short of the leaf's load, so Y rests 0.14 LSB8 (0.44 mV) lower at every corner, since the trim is MIM like the array and tracks it. convert10 then gives codes within one at every corner and exact at fast_hot. The fixed error at VIN near 0 (core offset and residual together) is -0.03, -0.31 and +0.31 mV at tt, slow_cold and fast_hot, inside the 0.4 mV budget. A larger cut would centre the threshold shift over the whole range (from -0.31 to +0.80 mV over the corners) but take the fixed error at slow_cold past that budget, since what remains is the gain spread over the corners.
