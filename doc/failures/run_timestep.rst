Shift register corrupted by the time step
=========================================

The run bench at tt (logic as kit cells, schematic) gave code 232 for the first conversion of a 172 input, then 171 for the next four. The comparator had decided every bit correctly. At the sixth decision the time step across the rising CLK edge grew to 0.3 ns, and one flip-flop of the shift register took the new value of its neighbour, which had switched 0.5 ns after the edge. The wrong bit then steered the last two trials. With ngspice's default trtol of 7 the answer depended on the maximum step (5 ns failed, 1 ns passed), which showed that the bench, not the circuit, was at fault.

The run bench now sets trtol to 1. Over the first 9 us, trtol of 1 and reltol of 1e-4 agree on every code and on the CLK-to-comp hold to 1 ps (1.768 and 1.769 ns at tt). Gear integration and a trtol of 3 gave 1.606 and 1.706 ns. The bench costs about 7.5 minutes of CPU time at tt, and the KLU solver takes back about a fifth of it.
