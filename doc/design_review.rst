Design review
=============

The plan was reviewed against the specification before any circuit was drawn, and a second reading of the plan added one case (H1). The first cut was then read as netlists and as waveforms, which added C1 to C4. The table keeps each fault in the project's own words, the fix taken and the bench that shows it. Every figure below comes from the run named beside it, with the comparator core extracted from its layout and the other blocks from their schematics, unless it says schematic. The ``signoff run`` figures are from one ``signoff run signoff/asar8.toml`` of this revision; the ``make crossings`` figures are in ``doc/crossings.rst``. The logic rows come from the ``logic``, ``gates`` and ``flow`` benches of the same run (``doc/logic.rst``).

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
     - ``dac_settle`` at slow_cold: 73 ns to 0.1 LSB after the MSB plate steps to VREF (limit 200 ns). ``switch_ron`` at slow_cold: worst R_on 2.87 kOhm at VIN = 0.69 V, tracking error 0.019 LSB after 1 us. ``convert`` at slow_cold (``signoff run``): every code within one, 537.79 mV giving 171 against 172. ``make crossings``: dac_settle 55 to 109 ns at the four crossings.
   * - R2
     - serious
     - At slow_cold and 1.62 V with both inputs at 0.4 V, a strong-inversion pfet_01v8 pair leaves the tail no room and the tail falls into triode.
     - Weak-inversion pair (28/0.35, n-well on its common source), tail of four 8/0.5 units, tail VDS - VDSAT of 50 mV or more at slow_cold kept as the row ``tail_headroom``.
     - ``core_headroom`` at slow_cold (``signoff run``): 107.6 mV of margin with 6.7 uA in the tail, preamp gain 13.5; at least 107.6 mV at the four crossings (``make crossings``). The first sizing gave 5 mV (``doc/failures/tail_headroom.rst``).
   * - R3
     - serious
     - A driver with Ref_i on the PMOS gate and Gnd_i on the NMOS gate floats the plate for Ref_i = 1 and shorts VREF to ground for Ref_i = 0.
     - The PMOS gate takes Ref_i through a kit inverter, so both gates of a driver move together. DAC1's MSB driver is fed by ``sample`` through an inverter, and its unused drivers have both gates at VDD.
     - ``dac_levels`` at tt (``signoff run``): 0.018 nA drawn from VREF after settling (limit 10 nA, row ``plate_levels``), at most 0.39 nA at the crossings. ``convert`` at tt: every code within one; on the schematic every code is exact.
   * - R4
     - serious
     - For VIN = 799.56 mV the shift register reads 8'hFF both in the sample cycle and in the last trial, so a decode of S and K alone gets one of them wrong and lifts Z by 127 LSB.
     - The gate network decodes S, K and F, and F = 1 forces the MSB drive.
     - ``convert`` at tt (``signoff run``): 799.56 mV gives 255 and 537.79 mV gives 171, which its residual and the core's +0.28 mV systematic offset explain (``doc/extracted.rst``); 172 on the schematic. ``logic`` (RTL around the model, ``signoff run``): ref = 8'h80 and gnd = 8'h7F checked 20 ns after every clock edge of every F = 1 cycle, and every code from 0 to 255 converted, 0 failed checks of 55,352 (row logic_bench); ``gates``: the routed netlist gives the RTL's outputs in all 5,797 half cycles (row gate_level).
   * - R5
     - serious
     - At fast_hot the latch resets on the same rising edge at which the flip-flops capture ``comp``. The d_cosim bridges add about 1 ns and hide the race.
     - Four chained sky130_fd_sc_hd__dlygate4sd3_1 on the latch clock. The flow's minimum input delay on ``comp`` is the hold measured with the routed logic as kit cells and the extracted core at fast_hot, 1.95 ns (``flow/constraint.sdc``).
     - ``hold`` at fast_hot (logic as kit cells, no bridges, ``signoff run``): ``comp`` held 1.95 ns after the rising CLK edge at the pin with the routed logic, 1.51 ns with the schematic core, 1.74 ns and 1.31 ns with the earlier Yosys netlist (row ``comp_hold``, at least 1 ns), every code within one of 172 (row ``run_codes``). One delay cell gave 0.38 ns and a wrong code (``doc/failures/comp_hold.rst``). ``flow``: worst hold slack 0.233 ns at fast (row hold_slack), and 1.712 ns from ``comp``, so its hold needs about 0.24 ns.
   * - R6
     - serious
     - In d_cosim the logic draws no supply current, so run power leaves out the logic and sleep current leaves out its leakage.
     - The run, hold and sleep benches use the logic as its routed netlist from the kit's OpenROAD flow, typed out as kit cells (``spice/sar_logic.spice``).
     - ``run`` at tt (``signoff run``): 28.5 uW in all. ``sleep`` at fast_hot: 1.49 uA. Of these the routed logic takes 2.46 uW and 1.11 uA, measured once with the extracted core in copies of the benches with a meter in the logic supply (1.7 uW and 0.69 uA with the earlier Yosys netlist).
   * - R7
     - minor
     - The plan took 0.47 %·um for the cap_mim_m3_1 mismatch, where the kit's older model file draws 2.8 %·um. At a 20 fF unit the MSB weight would scatter by 0.15 LSB.
     - The unit is 91 fF (cap_mim_m3_1, 6.6 x 6.6 um), which also keeps it above the top-plate parasitic.
     - ``dac_weight`` at tt, 30 fixed-seed samples, run on the schematic core before it was drawn: MSB weight sigma 0.010 LSB. The models that sign-off loads (``libs.tech/combined``) draw 0.47 %·um, so this figure follows the plan's old constant. Scaled to 2.8 %·um it is 0.060 LSB, inside 0.1 LSB. ``ramp`` (model, 8 fixed-seed samples, each unit its own draw at 0.47 %·um): largest DNL 0.114, 0.114 and 0.118 LSB at tt, slow_cold and fast_hot (limit 0.5 LSB). ``doc/model.rst`` states what 2.8 %·um would give.
   * - R8
     - minor
     - The plan's gain term C_T / (C_T + C_p) is wrong once the termination is in C_T and would move the model's codes by one.
     - The step weight is g = 256 C_u / (C_T + C_p), and the model is to take g from the measured array.
     - ``dac_weight`` with the extracted core as load (``make crossings``): gain error +0.036 % at tt, -0.040 % at slow_cold and +0.068 % at fast_hot, C_p = 72.3 fF on a 91.1 fF unit at tt and 69.6 fF on 78.8 fF at fast_hot. The model takes each group's weight from its ``arrays`` block run, and ``agree`` gives the transistors' six codes exactly at every corner.
   * - R9
     - minor
     - ``reset_ref`` was asserted only in a state that the first pass after power-down skips, so Y floated through power-down and could cost the first code.
     - ``reset_ref`` = F and (K != 7), so Y is held at ground through power-down and the first pass.
     - ``wake`` at every corner (``signoff run``), with Y started at 20 mV and 100 us of power-down: 15 cycles to the first valid code (limit 20).
   * - R10
     - minor
     - The plan's CPU times for the benches the rows imply came to 16 to 36 minutes on 8 cores, over the 30-minute aim.
     - A CPU-time budget for each bench, and the measured times kept in the README.
     - Measured at the judged corners, one thread each (README, "CPU time"). ``convert`` 51 to 54 s (budget 3 min), ``wake`` 40 s (1 min), ``sleep`` 55 s (1 min), ``run`` 249 s (2 min), ``hold`` 173 to 189 s, ``match`` 3 s a sample (10 s). ``run`` is over budget, because the routed logic as kit cells adds 1,274 transistors in 100 cells and it needs a fine time step across each clock edge (``doc/failures/run_timestep.rst``). See C2 for the whole run.
   * - H1
     - serious
     - No planned bench fires the latch at fast_hot without d_cosim bridges, so ``comp`` hold can be read about 1 ns long and hold_slack can pass on bridge delay while silicon captures the latch's reset level.
     - The hold bench (logic as kit cells, no bridges) runs at tt and fast_hot, checks its codes and measures CLK pin to the change of ``comp``. The flow takes its figure at fast_hot with the extracted core as minimum input delay, and the schematic core's figure is kept beside it.
     - Held as rows ``comp_hold`` (fast_hot) and ``run_codes`` (tt, fast_hot). The case held: with one delay cell the run bench gave 0.38 ns and code 192 for a 172 input, where convert through d_cosim had all codes right. Now 1.95 ns at fast_hot with the routed logic, and the flow takes that figure as its minimum input delay on ``comp`` (``flow/constraint.sdc``); with it the hold from ``comp`` has 1.712 ns of slack at fast. The schematic core gives 1.51 ns with the routed logic (``signoff sim ... hold --corner fast_hot --schematic``), which would still leave about 1.27 ns.
   * - C1
     - serious
     - Every reset of the latch drives one preamp output below ground, to -0.47 V at slow_cold and -0.69 V at fast_hot in a convert run of 537.79 mV, forward-biasing the load's drain junction, and the preamp has half a cycle to recover. No bench measured the decision memory this leaves.
     - Measured first, with the row ``memory`` (at most 0.1 LSB, 0.31 mV). The memory is three orders of magnitude below it, so no reset or clamp device was added.
     - ``memory`` at slow_cold and fast_hot (``signoff run``): the trip point right after a full-scale decision of each sign shifts by 0.0005 mV at slow_cold and 0.0001 mV at fast_hot. The preamp output still falls to -0.38 V at slow_cold and -0.67 V at fast_hot in that bench.
   * - C2
     - minor
     - CI's wall time is set by its longest single run, the run bench at fast_hot at 562 s, and a clean-clone CI took 12.6 minutes for 29 CPU-minutes.
     - comp_hold and run_codes moved to a two-conversion hold bench at tt and fast_hot; run averages power over two whole conversions at tt alone, where each conversion's own average agrees to 0.04 %.
     - README, "CPU time": the longest single run is ``run`` at 249 s of CPU at tt, then ``hold`` at 189 s. ``signoff run signoff/asar8.toml`` took 7.1 minutes on 8 cores and ``signoff run signoff/core.toml`` 26 s, with the model, logic and flow rows and three planted faults.
   * - C3
     - minor
     - The sampling pedestal depends on VIN, so a model without it can miss agree near a code threshold.
     - The model is to take the pedestal against VIN from a block run of the switch and array at the same corner.
     - ``switch_leak`` at nine inputs (``make crossings``): -0.43 to +0.16 mV at tt, -0.30 to +0.02 mV at slow_cold, -0.57 to +0.43 mV at fast_hot for VIN from 0 to 0.8 V, a gain error of +0.074, +0.040 and +0.126 %. The model takes the pedestal at nine inputs from its ``arrays`` block run, taken near Y where the decisions fall (+0.12 to +0.62 mV at tt, -0.08 to +0.69 mV at slow_cold, +0.09 to +0.36 mV at fast_hot, DAC1's MSB kick included). ``agree`` at every corner: 0 codes apart, including 537.790 mV, which gives 171 at tt and slow_cold and 172 at fast_hot in both.
   * - C4
     - minor
     - The MSB group's weight differs from 128 g by a fraction of an LSB at the extremes, a systematic DNL at mid-scale.
     - The model is to take every group's weight from the block run; the ramp and the datasheet show it.
     - ``dac_weight`` with the extracted core as load (``make crossings``): MSB group 127.94 LSB at tt, 128.13 at slow_cold and 127.78 at fast_hot. That bench swings Z from VREF/2 to ground, where the top plate's load is larger. The model's ``arrays`` block run takes the MSB as the carry step from 8'h80 to 8'h7F with Z within 1 LSB of Y, which sets the width of code 128 in the converter: within 0.01 LSB of the lower bits' sum at every corner, so the case does not show as a mid-scale DNL. ``ramp``: largest DNL 0.114 to 0.118 LSB over the corners, at no fixed code (``doc/model.rst``, datasheet DNL plot).
