Design review
=============

The plan was reviewed against the specification before any circuit was drawn, and a second reading of the plan added one case (H1). The table keeps each fault in the project's own words, the fix taken and the bench that shows it. Every figure below comes from the schematic (no layout is drawn yet), from the run named beside it. Findings whose bench belongs to a later part say so, and that part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Bench and result
   * - R1
     - serious
     - At slow_cold a pfet_01v8 switch with 0.8 V of gate drive sits below its threshold, so the MSB plates cannot reach VREF in 200 ns and the sampling switch's PMOS never conducts near VIN = 0.8 V.
     - Every device that conducts at VREF is pfet_01v8_lvt with its n-well at VREF, the sampling switch's PMOS included.
     - ``dac_settle`` at slow_cold: 73 ns to 0.1 LSB after the MSB plate steps to VREF (limit 200 ns). ``switch_ron`` at slow_cold: worst R_on 2.87 kOhm at VIN = 0.69 V, tracking error 0.019 LSB after 1 us. ``convert`` at slow_cold: every code within one, 537.79 mV giving 171 against 172.
   * - R2
     - serious
     - At slow_cold and 1.62 V with both inputs at 0.4 V, a strong-inversion pfet_01v8 pair leaves the tail no room and the tail falls into triode.
     - Weak-inversion pair (28/0.35, n-well on its common source), tail of four 8/0.5 units, tail VDS - VDSAT of 50 mV or more at slow_cold kept as the row ``tail_headroom``.
     - ``core_headroom`` at slow_cold: 102.7 mV of margin with 6.7 uA in the tail, preamp gain 10.5. The first sizing gave 5 mV (``doc/failures/tail_headroom.rst``).
   * - R3
     - serious
     - A driver with Ref_i on the PMOS gate and Gnd_i on the NMOS gate floats the plate for Ref_i = 1 and shorts VREF to ground for Ref_i = 0.
     - The PMOS gate takes Ref_i through a kit inverter, so both gates of a driver move together. DAC1's MSB driver is fed by ``sample`` through an inverter, and its unused drivers have both gates at VDD.
     - ``dac_levels`` at tt: plates within 0.0004 mV of VREF or ground for both values of every ref input, 0.018 nA drawn from VREF after settling (limit 10 nA, row ``plate_levels``). ``convert`` at tt: every code exact.
   * - R4
     - serious
     - For VIN = 799.56 mV the shift register reads 8'hFF both in the sample cycle and in the last trial, so a decode of S and K alone gets one of them wrong and lifts Z by 127 LSB.
     - The gate network decodes S, K and F, and F = 1 forces the MSB drive.
     - ``convert`` at tt: 799.56 mV gives 255 and 537.79 mV gives 172. The logic bench (ref = 8'h80 in every F = 1 cycle) is not built yet.
   * - R5
     - serious
     - At fast_hot the latch resets on the same rising edge at which the flip-flops capture ``comp``. The d_cosim bridges add about 1 ns and hide the race.
     - Four chained sky130_fd_sc_hd__dlygate4sd3_1 on the latch clock. The flow's minimum input delay on ``comp`` is to be the hold measured with the logic as kit cells.
     - ``run`` at fast_hot (logic as kit cells, no bridges): ``comp`` held 1.30 ns after the rising CLK edge at the pin (row ``comp_hold``, at least 1 ns), every code within one of 172 (row ``run_codes``). One delay cell gave 0.38 ns and a wrong code (``doc/failures/comp_hold.rst``). hold_slack comes with the flow.
   * - R6
     - serious
     - In d_cosim the logic draws no supply current, so run power leaves out the logic and sleep current leaves out its leakage.
     - The run and sleep benches use the logic as its Yosys netlist typed out as kit cells (``spice/sar_logic.spice``).
     - ``run`` at tt: 27.2 uW in all, of which the logic takes 1.7 uW (measured once in a copy of the bench with a meter in the logic supply). ``sleep`` at fast_hot: 1.02 uA, of which the logic draws 0.69 uA (measured the same way).
   * - R7
     - minor
     - The plan took 0.47 %·um for the cap_mim_m3_1 mismatch, where the kit's older model file draws 2.8 %·um. At a 20 fF unit the MSB weight would scatter by 0.15 LSB.
     - The unit is 91 fF (cap_mim_m3_1, 6.6 x 6.6 um), which also keeps it above the top-plate parasitic.
     - ``dac_weight`` at tt, 30 fixed-seed samples: MSB weight sigma 0.010 LSB. The models that sign-off loads (``libs.tech/combined``) draw 0.47 %·um, so this figure follows the plan's old constant. Scaled to 2.8 %·um it is 0.060 LSB, inside 0.1 LSB. ramp comes with the model.
   * - R8
     - minor
     - The plan's gain term C_T / (C_T + C_p) is wrong once the termination is in C_T and would move the model's codes by one.
     - The step weight is g = 256 C_u / (C_T + C_p), and the model is to take g from the measured array.
     - ``dac_weight`` with the core as load: g = 1.0000 at tt, -0.077 % at slow_cold and +0.038 % at fast_hot, C_p = 63.9 fF on a 91.1 fF unit. agree comes with the model.
   * - R9
     - minor
     - ``reset_ref`` was asserted only in a state that the first pass after power-down skips, so Y floated through power-down and could cost the first code.
     - ``reset_ref`` = F and (K != 7), so Y is held at ground through power-down and the first pass.
     - ``wake`` at every corner, with Y started at 20 mV and 100 us of power-down: 15 cycles to the first valid code (limit 20).
   * - R10
     - minor
     - The plan's CPU times for the benches the rows imply came to 16 to 36 minutes on 8 cores, over the 30-minute aim.
     - A CPU-time budget for each bench, and the measured times kept in the README.
     - Measured at tt, one thread each (README, "CPU time"). ``convert`` 28 s (budget 3 min), ``wake`` 62 s (1 min), ``sleep`` 86 s (1 min), ``run`` 452 s (2 min), ``match`` 1.1 s a sample (10 s). ``run`` and ``sleep`` are over budget, because the logic as kit cells adds 1,146 transistors in 90 cells and ``run`` needs a fine time step across each clock edge (``doc/failures/run_timestep.rst``). The whole sign-off run took about 10 minutes on 8 cores.
   * - H1
     - serious
     - No planned bench fires the latch at fast_hot without d_cosim bridges, so ``comp`` hold can be read about 1 ns long and hold_slack can pass on bridge delay while silicon captures the latch's reset level.
     - The run bench (logic as kit cells, no bridges) also runs at fast_hot, checks its codes and measures CLK pin to the change of ``comp``. Its figure is the one the flow must take as minimum input delay.
     - Held as rows ``comp_hold`` (fast_hot) and ``run_codes`` (tt, fast_hot). The case held: with one delay cell the run bench gave 0.38 ns and code 192 for a 172 input, where convert through d_cosim had all codes right. Now 1.30 ns at fast_hot.
