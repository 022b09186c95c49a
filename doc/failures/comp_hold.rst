comp changed before the flip-flops held it
==========================================

With one sky130_fd_sc_hd__dlygate4sd3_1 on the latch line, the run bench (logic as kit cells, tt, schematic) measured 0.38 ns from the rising CLK edge at the pin to the rising edge of comp, and gave code 192 for one conversion of a 172 input. The NOR that makes `latch` switches before CLK reaches mid-rail, and the delay cell adds only 0.35 ns in the kit's SPICE netlist, which carries no junction areas. The convert bench did not show the race, because its d_cosim bridges add 1 ns between CLK and `latch`.

Three delay cells are now chained on the latch line. The run bench then gave 1.19 ns at tt, and the comp_hold row holds it to at least 1 ns at fast_hot. The latch still evaluates for almost the whole low half of the clock, since its rising edge is delayed by the same amount.
