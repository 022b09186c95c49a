comp changed before the flip-flops held it
==========================================

With one sky130_fd_sc_hd__dlygate4sd3_1 on the latch line, the run bench (logic as kit cells, tt, schematic) measured 0.38 ns from the rising CLK edge at the pin to the change of `comp`, and gave code 192 for one conversion of a 172 input. The NOR that makes `latch` switches before CLK reaches mid-rail, and one delay cell adds only about 0.35 ns. The convert bench did not show the race, because its d_cosim bridges add 1 ns between CLK and `latch`.

Three chained delay cells gave 1.19 ns at tt but 0.88 ns at fast_hot, below the 1 ns that the comp_hold row asks for there. Four cells are now chained, and the run bench at fast_hot gives 1.30 ns with every code exact. The figures for one and three cells were taken before the run bench's time step was tightened (``run_timestep.rst``), which moved the four-cell figure from 1.13 to 1.30 ns, so three cells may now reach about 1 ns. The fourth cell is kept for margin. The latch still evaluates for almost the whole low half of the clock, because its rising edge is delayed by the same amount.
