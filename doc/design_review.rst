Design review
=============

The plan was reviewed against the specification before any circuit was drawn, and a second reading of the plan added one case (H1). The first cut was then read as netlists and as waveforms, which added C1 to C4. The plan for the drawn converter and the 10-bit variant was reviewed in turn (D1 to D5), and the drawn core and the model were read again (C5). The drawn leaves and the plan for the 10-bit variant, asar10, were then read against the layouts, their extraction and the logic as built (E1 to E6). The table keeps each fault in the project's own words, the fix taken and the bench that shows it. Every figure below comes from the run named beside it, with every analog leaf (core, both arrays, the switch and its dummy, the bias) and every kit cell extracted from its layout, unless it says schematic. The ``signoff run`` figures are from one ``signoff run signoff/asar8.toml`` of this revision, and those of a leaf's own configuration from ``signoff run signoff/CELL.toml``; the ``make crossings`` figures are in ``doc/crossings.rst``. The logic rows come from the ``logic``, ``gates`` and ``flow`` benches of the same run (``doc/logic.rst``). The asar10 figures are from one ``signoff run signoff/asar10.toml`` of this revision, on the same extracted leaves with the lsb_array on Y.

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
     - ``dac_settle`` at slow_cold (``signoff run``): 86 ns to 0.1 LSB after the MSB plate steps to VREF (limit 200 ns). ``switch_ron`` at slow_cold: worst R_on 3.02 kOhm at VIN = 0.68 V, tracking error 0.033 LSB after 1 us. ``convert`` at slow_cold (``signoff run``): every code within one, 537.79 mV giving 171 against 172. ``make crossings``: dac_settle 67 to 119 ns at the four crossings.
   * - R2
     - serious
     - At slow_cold and 1.62 V with both inputs at 0.4 V, a strong-inversion pfet_01v8 pair leaves the tail no room and the tail falls into triode.
     - Weak-inversion pair (28/0.35, n-well on its common source), tail of four 8/0.5 units, tail VDS - VDSAT of 50 mV or more at slow_cold kept as the row ``tail_headroom``.
     - ``core_headroom`` at slow_cold (``signoff run``): 107.6 mV of margin with 6.7 uA in the tail, preamp gain 13.5; at least 107.6 mV at the four crossings (``make crossings``). The first sizing gave 5 mV (``doc/failures/tail_headroom.rst``).
   * - R3
     - serious
     - A driver with Ref_i on the PMOS gate and Gnd_i on the NMOS gate floats the plate for Ref_i = 1 and shorts VREF to ground for Ref_i = 0.
     - The PMOS gate takes Ref_i through a kit inverter, so both gates of a driver move together. DAC1's MSB driver is fed by ``sample`` through an inverter, and its unused drivers have both gates at VDD.
     - ``dac_levels`` at tt (``signoff run``): 0.055 nA drawn from VREF after settling (limit 10 nA, row ``plate_levels``), at most 0.34 nA at the crossings. ``convert`` at tt: every code within one; on the schematic every code is exact.
   * - R4
     - serious
     - For VIN = 799.56 mV the shift register reads 8'hFF both in the sample cycle and in the last trial, so a decode of S and K alone gets one of them wrong and lifts Z by 127 LSB.
     - The gate network decodes S, K and F, and F = 1 forces the MSB drive.
     - ``convert`` at tt (``signoff run``): 799.56 mV gives 255 and 537.79 mV gives 171, which its residual of +0.25 mV under the core's +0.28 mV systematic offset explains (``doc/extracted.rst``); 172 on the schematic. ``logic`` (RTL around the model, ``signoff run``): ref = 8'h80 and gnd = 8'h7F checked 20 ns after every clock edge of every F = 1 cycle, and every code from 0 to 255 converted, 0 failed checks of 55,352 (row logic_bench); ``gates``: the routed netlist gives the RTL's outputs in all 5,797 half cycles (row gate_level).
   * - R5
     - serious
     - At fast_hot the latch resets on the same rising edge at which the flip-flops capture ``comp``. The d_cosim bridges add about 1 ns and hide the race.
     - Four chained sky130_fd_sc_hd__dlygate4sd3_1 on the latch clock. The flow's minimum input delay on ``comp`` is the hold measured with the routed logic as kit cells and the extracted core at fast_hot, 1.95 ns (``flow/constraint.sdc``).
     - ``hold`` at fast_hot (logic as kit cells, no bridges, ``signoff run``): ``comp`` held 2.63 ns after the rising CLK edge at the pin (row ``comp_hold``, at least 1 ns), every code within one of 172 (row ``run_codes``). It was 1.95 ns while only the core was drawn and the kit cells came from their schematics, and is 1.55 ns on the schematic. One delay cell gave 0.38 ns and a wrong code (``doc/failures/comp_hold.rst``). ``flow``: worst hold slack 0.234 ns at fast (row hold_slack), and 1.726 ns from ``comp`` with 1.95 ns as its minimum input delay, so its hold needs about 0.22 ns.
   * - R6
     - serious
     - In d_cosim the logic draws no supply current, so run power leaves out the logic and sleep current leaves out its leakage.
     - The run, hold and sleep benches use the logic as its routed netlist from the kit's OpenROAD flow, typed out as kit cells (``spice/sar_logic.spice``).
     - ``run`` at tt (``signoff run``): 31.3 uW in all. ``sleep`` at fast_hot: 2.67 uA. Of these the routed logic takes 4.56 uW and 2.29 uA, measured once for the datasheet in copies of the benches with a meter in the logic supply.
   * - R7
     - minor
     - The plan took 0.47 %·um for the cap_mim_m3_1 mismatch, where the kit's older model file draws 2.8 %·um. At a 20 fF unit the MSB weight would scatter by 0.15 LSB.
     - The unit is 91 fF (cap_mim_m3_1, 6.6 x 6.6 um), which also keeps it above the top-plate parasitic.
     - ``dac_weight`` at tt, 30 fixed-seed samples, run on the schematic core and arrays before they were drawn: MSB weight sigma 0.010 LSB. The models that sign-off loads (``libs.tech/combined``) draw 0.47 %·um, so this figure follows the plan's old constant. Scaled to 2.8 %·um it is 0.060 LSB, inside 0.1 LSB. ``ramp`` (model, 8 fixed-seed samples, each drawn unit its own draw at 0.47 %·um, ``signoff run``): largest DNL 0.131, 0.132 and 0.147 LSB at tt, slow_cold and fast_hot (limit 0.5 LSB). ``doc/model.rst`` states what 2.8 %·um would give.
   * - R8
     - minor
     - The plan's gain term C_T / (C_T + C_p) is wrong once the termination is in C_T and would move the model's codes by one.
     - The step weight is g = 256 C_u / (C_T + C_p), and the model is to take g from the measured array.
     - ``dac_weight`` on the drawn array, loaded by the extracted core and switch (``make crossings``): gain error -0.063 % at tt, -0.139 % at slow_cold and -0.030 % at fast_hot, C_p = 73.7 fF on a 91.1 fF unit at tt and 70.6 fF on 78.8 fF at fast_hot. The model takes each group's weight from its ``arrays`` block run, and ``agree`` gives the transistors' six codes exactly at every corner (``signoff run``).
   * - R9
     - minor
     - ``reset_ref`` was asserted only in a state that the first pass after power-down skips, so Y floated through power-down and could cost the first code.
     - ``reset_ref`` = F and (K != 7), so Y is held at ground through power-down and the first pass.
     - ``wake`` at every corner (``signoff run``), with Y started at 20 mV and 100 us of power-down: 15 cycles to the first valid code (limit 20).
   * - R10
     - minor
     - The plan's CPU times for the benches the rows imply came to 16 to 36 minutes on 8 cores, over the 30-minute aim.
     - A CPU-time budget for each bench, and the measured times kept in the README.
     - Measured at the judged corners, one thread each (README, "CPU time"), with every leaf and kit cell extracted, on a machine that runs the same decks 1.7 to 2 times slower than the one of the previous revision. ``convert`` 64 to 70 s (budget 3 min), ``wake`` 56 to 58 s (1 min), ``sleep`` 77 s (1 min), ``run`` 381 s (2 min), ``hold`` 286 to 289 s, ``match`` 4.8 s for one run (10 s). The previous revision measured 47 to 51 s, 38 to 39 s, 35 s, 219 s and 146 to 150 s on its machine, and its hold deck took 255 to 261 s here. ``run`` is over budget on both, because the routed logic as kit cells adds 1,288 transistors in 101 cells, 40 to 50 s go to the set-up before the transient, and it needs a fine time step across each clock edge (``doc/failures/run_timestep.rst``). ``sleep`` is over here only. See C2 and D3 for the whole run.
   * - H1
     - serious
     - No planned bench fires the latch at fast_hot without d_cosim bridges, so ``comp`` hold can be read about 1 ns long and hold_slack can pass on bridge delay while silicon captures the latch's reset level.
     - The hold bench (logic as kit cells, no bridges) runs at tt and fast_hot, checks its codes and measures CLK pin to the change of ``comp``. The flow takes its figure at fast_hot with the extracted core as minimum input delay, and the schematic core's figure is kept beside it.
     - Held as rows ``comp_hold`` (fast_hot) and ``run_codes`` (tt, fast_hot). The case held: with one delay cell the run bench gave 0.38 ns and code 192 for a 172 input, where convert through d_cosim had all codes right. Now 2.63 ns at fast_hot with the routed logic (``signoff run``). The flow keeps 1.95 ns, the figure while only the core was drawn, as its minimum input delay on ``comp`` (``flow/constraint.sdc``), which is the harder case for hold; with it the hold from ``comp`` has 1.726 ns of slack at fast. The schematic gives 1.55 ns (``signoff sim ... hold --corner fast_hot --schematic``).
   * - C1
     - serious
     - Every reset of the latch drives one preamp output below ground, to -0.47 V at slow_cold and -0.69 V at fast_hot in a convert run of 537.79 mV, forward-biasing the load's drain junction, and the preamp has half a cycle to recover. No bench measured the decision memory this leaves.
     - Measured first, with the row ``memory`` (at most 0.1 LSB, 0.31 mV). The memory is three orders of magnitude below it, so no reset or clamp device was added.
     - ``memory`` at slow_cold and fast_hot (``signoff run``): the trip point right after a full-scale decision of each sign shifts by 0.0009 mV at slow_cold and 0.0031 mV at fast_hot. The preamp output still falls to -0.38 V at slow_cold and -0.67 V at fast_hot in that bench.
   * - C2
     - minor
     - CI's wall time is set by its longest single run, the run bench at fast_hot at 562 s, and a clean-clone CI took 12.6 minutes for 29 CPU-minutes.
     - comp_hold and run_codes moved to a two-conversion hold bench at tt and fast_hot; run averages power over two whole conversions at tt alone, where each conversion's own average agrees to 0.04 %.
     - README, "CPU time", on a machine that runs the same decks 1.7 to 2 times slower than the one of the previous revision: the longest single run is ``run`` at 381 s of CPU at tt, then ``hold`` at 286 to 289 s and the macro's own bench at 179 to 247 s. A clean-clone ``.ci/run`` with an empty HOME took 12.0 and 13.2 minutes of wall time and 42 and 47 CPU-minutes on 8 cores in two runs for the build, the tests and all six configurations, of which the rows of ``signoff/asar8.toml`` took 373 and 465 s, its three planted faults 42 and 43 s and the macro's rows 157 and 138 s.
   * - C3
     - minor
     - The sampling pedestal depends on VIN, so a model without it can miss agree near a code threshold.
     - The model is to take the pedestal against VIN from a block run of the switch and array at the same corner.
     - ``switch_leak`` at nine inputs (``make crossings``): -0.40 to +0.19 mV at tt, -0.29 to +0.03 mV at slow_cold, -0.54 to +0.47 mV at fast_hot for VIN from 0 to 0.8 V, a gain error of +0.074, +0.039 and +0.126 %. The model takes the pedestal at nine inputs from its ``arrays`` block run, taken near Y where the decisions fall (+0.17 to +0.60 mV at tt, -0.05 to +0.66 mV at slow_cold, +0.11 to +0.38 mV at fast_hot, DAC1's MSB kick included). ``agree`` at every corner (``signoff run``): 0 codes apart, including 537.790 mV, which gives 171 at tt and slow_cold and 172 at fast_hot in both.
   * - C4
     - minor
     - The MSB group's weight differs from 128 g by a fraction of an LSB at the extremes, a systematic DNL at mid-scale.
     - The model is to take every group's weight from the block run; the ramp and the datasheet show it.
     - ``dac_weight`` on the drawn array (``make crossings``): MSB group 128.07 LSB at tt, 128.25 at slow_cold and 127.92 at fast_hot. That bench swings Z from VREF/2 to ground, where the top plate's load is larger. The model's ``arrays`` block run takes the MSB as the carry step from 8'h80 to 8'h7F with Z within 1 LSB of Y, which sets the width of code 128 in the converter. The first drawn array left it 0.11, 0.09 and 0.12 LSB below the lower bits' sum plus one at tt, slow_cold and fast_hot, a mid-scale DNL of about -0.1 LSB (within 0.01 LSB with the schematic arrays); the redrawn array of E6 brings it to +0.003 LSB at every corner. ``ramp`` (``signoff run``): largest DNL 0.099 to 0.133 LSB over the corners with mismatch, 0.099 LSB without, on 25 different codes in 25 runs (``doc/model.rst``, datasheet DNL plot).
   * - D1
     - serious
     - A termination drawn as C/2 + C/4 + C/4 of the unit for a later 10-bit variant adds at least 41 fF to the top plate, which takes the gain error to about 0.31 % at tt and 0.40 % at fast_hot.
     - DAC2 keeps one termination capacitor, drawn at C_u - C_p from the drawn array's own C_p with the extracted core and switch as load (``scripts/gen_dac_array.py``), less 14.3 fF so that the gain error of array and pedestal is centred over the corners. The 10-bit LSBs sit on a small array of their own on Y, the lsb_array (E1, E4).
     - ``dac_weight`` and ``switch_leak`` on the drawn array, switch and core (``make crossings``): C_p 73.5 fF on a 91.1 fF unit at tt, 63.6 on 104.5 fF at slow_cold and 70.5 on 78.8 fF at fast_hot, at most 71.3 fF at the crossings, where the unit is 78.8 fF or more, with the macro's drawn wire of 2.62 fF on Z. Gain error of array and pedestal +0.010 % at tt, -0.100 % at slow_cold and +0.095 % at fast_hot, and -0.045 to +0.087 % at the four crossings (budget 0.2 %); it was 0.000 to +0.195 % with the schematic arrays. ``convert`` at every corner (``signoff run``) and crossing (``make crossings``): every code within one.
   * - D2
     - serious
     - The 10-bit variant would inherit 8-bit budgets that allow about four 10-bit codes of error, and the design carries a fixed error near 0.9 mV (1.1 10-bit LSB) from Y against DAC2's mid-scale step, the core's offset and the pedestal.
     - A 10-bit budget table in the plan: gain at most 0.05 %, fixed error at most 0.4 mV with the Y level trimmed in DAC1, INL at most 0.25 LSB, held charge at most 0.1 LSB at fast_hot, noise at most 0.25 mV rms.
     - ``convert10`` at every corner (``signoff run signoff/asar10.toml``): every code within one, on the drawn leaves. The 10-bit budgets, each at its worst corner, are in the README's margins for asar10. The gain budget of 0.05 % was replaced by the measured spread, centred (E2), and the Y level is set by a trim in the lsb_array rather than in DAC1 (E1, ``doc/failures/y_rest_trim.rst``). Fixed error at VIN near 0, core offset and Y's level and the pedestal together: -0.03, -0.31 and +0.31 mV at tt, slow_cold and fast_hot (budget 0.4 mV), from the residual of 1.120 mV in ``convert10`` and the core's offset in the ``agree10`` block runs.
   * - D3
     - serious
     - Judging the assembled macro with convert and wake at three corners and the logic as kit cells would cost about 50 CPU-minutes more, before the drawn arrays' parasitics slow every bench.
     - The macro is to get one row of two conversions at tt, at most 4 CPU-minutes; convert and wake keep d_cosim; the CPU time of each bench is measured again once the arrays are drawn.
     - README, "CPU time", with both arrays (324 MIM units each, dummies included, and 310 wiring capacitors), the switch and its dummy, the bias and every kit cell extracted: ``convert`` 47 to 51 s, ``wake`` 38 to 39 s, ``sleep`` 35 s, ``run`` 219 s. The extracted arrays cost little: Magic gives one wiring capacitor for each pair of nets that couple, 310 in an array, and every capacitor is linear. ``sleep`` took 70 s, over its minute, until its time step was capped at 20 ns in place of 5 ns, since the edges are resolved by the truncation error and caps of 2.5 to 50 ns agree within 0.5 %; ``run`` and ``hold`` take the same cap, with the same power to 0.001 %, the same codes and the same ``comp`` hold; run takes 219 s against 256 s with the 5 ns cap. ``signoff run signoff/asar8.toml`` took 6.9 minutes on 8 cores. The assembled macro's own row, ``macro_codes`` of ``signoff/macro.toml``, runs two conversions of 537.790 mV at tt on the whole extracted macro, the logic's cells and routing included: codes 171 and 171, in 199 s of CPU time (``benches/macro.sp``, run alone). The deck releases PD 0.4 us sooner than the hold bench, caps the step at 50 ns and sets a truncation tolerance of 2, where the run bench's tolerance of 1 took 259 s, over its 4 minutes. The codes and every output edge agree within 0.03 ns. The same deck's time scatters by up to a quarter between runs on this machine.
   * - D4
     - serious
     - An ideal capacitor standing for the core as the array's load cannot give the retrim of D1: the core is most of C_p and non-linear.
     - The array's own configuration loads it with the extracted core and switch, as the converter does.
     - ``signoff/dac_array.toml`` lists dac_array, core and sample_switch, each with its layout, and its row ``array_gain`` gives -0.030 % at fast_hot on the three extracted (``signoff run signoff/dac_array.toml``, limit 0.2 % either way). The wire from the array to the core is the assembled macro's, 2.62 fF on Z from its extraction (``make wiring``, ``benches/wires.inc``), in place of the earlier 4 fF estimate.
   * - D5
     - minor
     - A 256th unit on the top plate would raise the gain error by a further 0.39 %.
     - 255 units and the termination on the top plate, the dummies off it.
     - LVS of the drawn array against ``spice/dac_array.spice`` in ``signoff run signoff/dac_array.toml``: 393 devices and 21 ports match, with 255 units and the termination on ``top`` and the 68 dummies with both plates on vss. The planted fault ``mesh_on_fence``, which joins the top-plate mesh to the bit 7 fence, is caught by LVS.
   * - C5
     - minor
     - The model's mismatch sample k is not the transistor converter's sample k: ngspice draws each device's mismatch in the order of its own deck, so the same seed gives the block decks and the converter's decks different draws.
     - ``doc/model.rst``, the datasheet and the README say that a model sample draws each block anew, so its samples share the kit's statistics and are not copies of a transistor sample. ``agree`` stays a nominal row.
     - At tt and seed 1 the comparator block run of the model gives an offset of -1.48 mV where ``match`` gives -0.88 mV (the first sample of ``signoff sim signoff/asar8.toml digitize --corner tt --samples 2`` and of ``signoff sim signoff/asar8.toml match --corner tt --samples 2``). The ramp and digitize rows judge the model's own samples.

   * - E1
     - serious
     - The plan had the two extra LSBs of asar10 raise Y. After the eighth decision DAC2 holds the decided bits inverted (B2 = 255 - c), so Z - Y = VIN - (c + 1) LSB8 lies between -1 and 0 LSB8, and raising Y would test VIN above (c + 1.5) LSB8, which is never true: both extra bits would read 0, and 799.560 mV would give 1020 and 1.120 mV 0.
     - The lsb_array's two plates rest at VREF from before Y is released. The ninth and tenth trials each drop a plate to ground, lowering Y by a half and then a quarter LSB8; a 1 puts the plate back and a 0 leaves it down (``rtl/sar_logic.sv``, ``spice/lsb_array.spice``). The model steps Y with the same sign.
     - ``convert10`` at every corner (``signoff run signoff/asar10.toml``): 687, 1022, 789, 479, 183 and 1 at tt and slow_cold, and 688, 1023, 790, 479, 183 and 1 at fast_hot, against 688, 1023, 790, 479, 183 and 1; 1.120 mV reads 1 at every corner and 799.560 mV reads 1022 or 1023, so both trials on Y decide both ways. ``logic10`` (same run): 0 failed checks of 301,594 in both modes. The planted fault ``y_plate_sense`` (``tests/faults/y_plate_sense.patch``), which leaves a plate down after a 1, gives 64,187 failed checks in ``logic10_bench``.
   * - E2
     - serious
     - A 10-bit gain budget of 0.05 % cannot be met by a termination trim: the gain terms of array and pedestal move with the corner (the MIM unit from 78.8 to 104.5 fF while C_p stays between 64 and 74 fF), and a trim moves every corner together.
     - The gain is budgeted as the measured spread, centred, and the fixed error so that the threshold shift stays inside each held input's window. One attempt to narrow the spread at its source, a smaller sampling switch, was run and recorded (``doc/gain_spread.rst``) and not taken, since it trades tracking margin for 0.025 % of spread.
     - ``dac_weight`` and ``switch_leak`` at the signoff corners (``make crossings``): +0.010, -0.100 and +0.095 % at tt, slow_cold and fast_hot, a spread of 0.195 %, centred at -0.003 % within +-0.098 % (1.0 LSB10 at full scale). The attempt gave 0.170 % and raised the tracking error at slow_cold from 0.033 to 0.061 LSB8. On the transistor converter the threshold shift over the six held inputs (``convert10`` residuals and the core's offset) rises by 0.068 % and 0.138 % of the input at tt and slow_cold and falls by 0.051 % at fast_hot. Each held input's window and shift are in the README's margins for asar10: at tt and slow_cold 537.790, 799.560 and 617.310 mV lie outside their windows and read one code low, within the row.
   * - E3
     - moderate
     - A run bench over the wake-up and two 12-cycle conversions would take about 250 s of CPU time at 10 bits, over the 4 minutes of one run.
     - ``run10`` averages the power over one conversion after the first code.
     - ``run10`` at tt (``signoff run signoff/asar10.toml``): 32.99 uW over one conversion of 537.790 mV (at most 120 uW), code 687. CPU time 590 s at tt, over the plan's 4 minutes for one run; a copy with a truncation tolerance of 2 and a 50 ns step cap took 518 s, so the budget stays missed and the bench keeps asar8's settings (README, "CPU time").
   * - E4
     - moderate
     - Each DAC2 unit carries about 2.8 fF of top-to-bottom wiring coupling on top of its MIM, and it is part of every DAC2 step. A half and a quarter unit drawn bare would come out about 3 % short, about 0.09 LSB10 of DNL at every fourth code.
     - The lsb_array's half and quarter capacitors carry the array unit's mesh and skirts, scaled with their side, and their sides are set so that MIM and wiring make half and a quarter of the unit's step at tt (``doc/failures/lsb_wiring_share.rst``). The model takes both weights from a block run at the same corner (``benches/lsb_weight.sp``).
     - ``lsb_steps`` of ``signoff/lsb_array.toml`` (``signoff run``), loaded by DAC1, the core and the dummy switch: the larger step error 0.0068 of a unit step at worst (slow_cold), against 0.015. Weights in the ``agree10`` block runs: 0.5002 and 0.2503 of a DAC2 unit at tt, 0.5055 and 0.2567 at slow_cold, 0.4948 and 0.2440 at fast_hot. ``ramp10`` (``signoff run signoff/asar10.toml`` at tt, ``signoff sim signoff/asar10.toml ramp10`` at slow_cold and fast_hot): largest DNL 0.344, 0.312 and 0.379 LSB10 over 8 samples at tt, slow_cold and fast_hot (limit 0.5), mostly the comparator's noise on a histogram of about 30 samples a code; with the noise set to 0 the nominal model gives 0.082 to 0.115 LSB10.
   * - E5
     - minor
     - The held-charge budget said 0.4 nA for 0.1 LSB10, which is 0.12 LSB10 over 4.75 us on 20.2 pF.
     - The leakage budget is 0.33 nA at fast_hot.
     - ``switch_leak`` at fast_hot (``make crossings``): droop of 0.0078 LSB8 over 4.5 us with VIN at 0, 24 uV, which is 0.11 nA on 20.2 pF and 0.033 LSB10 over the 4.75 us of a 10-bit hold.
   * - E6
     - serious
     - Each bit 7 unit of the drawn array carried 2.80 fF of top-to-bottom coupling against 2.87 to 2.97 fF for the others, so the mid-scale step (the carry from 8'h80 to 8'h7F) lay 0.09 to 0.12 LSB8 below the lower bits' sum plus one, 0.36 to 0.48 LSB10.
     - The mesh rows run over their end units, and the mesh columns stop 1.55 um inside the outer edge over rows 0 and 15, the two bit 7 rows that also take the fence's coupling; the cut was set by extraction (``doc/failures/array_midscale_step.rst``). The termination was retrimmed to 1.05 um for the new C_p.
     - The ``arrays`` block runs of ``agree10`` (``signoff run signoff/asar10.toml``): mid-scale step +0.0033, +0.0029 and +0.0023 LSB8 at tt, slow_cold and fast_hot (``midscale_step_lsb``, limit of the plan 0.03 LSB8). asar8's ``ramp_typical``: 0.099 LSB of DNL, no longer at code 128. Every row of ``signoff/asar8.toml`` met.
