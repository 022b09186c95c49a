Pedestal of narrow pfet fingers in the sampling switch
======================================================

The first drawing of the sampling switch split the 12/0.35 pfet into four fingers of 3 um, with top on the two inner strips. It passed DRC and LVS, and tracking at slow_cold was 0.019 LSB. The pedestal at fast_hot (`signoff sim signoff/sample_switch.toml switch_leak --corner fast_hot`, switch and core extracted) rose at VIN = 0.8 V to +0.52 mV against +0.43 mV for the single 12 um device of the earlier schematic, so the gain error from the pedestal went from 0.126 to 0.132 %. With the array's term of 0.075 % at fast_hot (dac_weight on the same netlists), the sum was 0.207 %, over the budget of 0.2 %.

The schematic alone showed the same (`--schematic`, junctions of full strips): 0.1258 % for one finger of 12 um, 0.1261 % for two of 6 um and 0.1325 % for four of 3 um, with the nfet in one or two fingers moving it by less than 0.001 %. The change comes with the finger width in the device model rather than from the wiring, since the schematic moved as much as the extracted netlist.

The pfet is now drawn as two fingers of 6 um, with top on the middle strip, which keeps top's junction at 2.4 um2. Extracted, the pedestal gain is 0.126 % and the sum with the array 0.199 % at fast_hot. The wider fingers raise the worst on-resistance at slow_cold from 2.82 to 3.02 kOhm and tracking from 0.019 to 0.026 LSB, against the limit of 0.1 LSB.
