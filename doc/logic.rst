Control logic: bench, flow and gate level
=========================================

The control logic (``rtl/sar_logic.sv``) serves asar8 at its default width of 8 bits and asar10 with
the parameter WIDTH set to 10 (section `The 10-bit logic`_). At either width it is checked three ways: as RTL around the real-number model
in Icarus (``logic`` bench, rows logic_bench and logic_reset), through the kit's stock OpenROAD flow
(``flow`` bench, rows flip_flops, route, setup_slack and hold_slack), and as the routed netlist on
the kit's cell models beside the RTL (``gates`` bench, row gate_level). The routed netlist is then
typed out as kit-cell subcircuits (``spice/sar_logic.spice``) for the hold, run and sleep benches.
Every figure below is from ``signoff sim signoff/asar8.toml BENCH --corner tt -j 1`` of this revision
unless it names another run.

Logic bench
-----------

``model/logic_tb.sv`` drives the real-number model (``model/asar8_model.sv``, which holds the very
``rtl/sar_logic.sv`` as its instance ``control``) with ``model/ideal_parameters.txt``: binary
weights, no pedestal, offset or noise, and the decision delay of the extracted core at slow_cold. It
keeps its own reference of the flag F and the counter K, and a settling time (20 ns) after every
clock edge it checks:

- sample, reset_ref, eoc and latch against F and K, and latch never high while sampling or powered
  down;
- ref = 8'h80 and gnd = 8'h7F in every F = 1 cycle, and the plate code of every trial from the
  decisions taken so far, with gnd the complement of ref (review case R4);
- that the plate drives move only at a rising edge or at power-down, and DATA only at the edge that
  raises EOC, reads 0 in power-down, and holds the code of the held input, floor(VIN / LSB);
- eight latch evaluations in each conversion and the first EOC 15 edges after power-down is
  released.

Its inputs are every code from 0 to 255 once, in a scrambled order, each placed a fifth, half or four
fifths of an LSB above its threshold, then twelve codes after each of two more wakes. Power-down is
asserted once in the middle of trial 3 and once while EOC is high, and each time released an eighth
of a cycle (62.5 ns) after a falling edge, 187.5 ns ahead of the next rising edge. It prints its failed checks as ``failures`` and stops with an error if the
checks did not run. At tt: 287 conversions, 55,352 checks, every code seen, 0 failures.

The reset test (``logic_reset_tb`` in the same file) holds CLK, PD and comp unknown, asserts PD,
then toggles CLK four times with comp still unknown, and counts output bits that are not 0 or 1 at
nine instants: 0 (``reset_unknowns``).

The planted bug ``tests/faults/decode_bit_index.patch`` reads the shift register one place off in
the plate decode; the logic bench gives 7,203 failures and 9 codes of 256 right with it (run by
hand on a copy, and by ``signoff run`` as a fault).

Flow
----

``flow/run.sh`` runs the stock flow of ``$FLOW_HOME`` (OpenROAD flow scripts, platform sky130hd)
from synthesis to the routed design in ``build/flow`` (``make flow``, 108 s of wall time here), with
``flow/config.mk`` and ``flow/constraint.sdc``. The choices that differ from the stock flow:

- Corners slow (``ss_n40C_1v60``) and fast (``ff_100C_1v95``), the Liberty files nearest the
  specification's ends, repaired together, with 0.2 ns of setup and hold margin.
- ``ABC_CLOCK_PERIOD_IN_PS = 500000``: the stock flow hands ABC the SDC's period, in ns here, so
  without it ABC is asked for 500 ps. A run of the flow without it, in a copy of the project, gave
  the same routed netlist, so the setting only keeps ABC's target right.
- No port buffers and clock buffers of at most 4x: every output drives kit inverters a few microns
  away, and each extra cell is simulated transistor by transistor in the run, hold and sleep benches.
- Timing is repaired after the clock tree with the SDC sourced again and the clock propagated
  (``flow/post_cts.tcl``), so that port budgets count from the clock at the pins.
- The tie cell gets one site of padding on each side before each legalisation
  (``flow/pad_ties.tcl``), because conb_1 beside some cells breaks the kit's npc.2 rule, as
  ``signoff help closing`` records.
- Each pin is placed on the side that faces the block it serves in the macro (``flow/pins.tcl``):
  the plate drives low on the left, towards the channel under DAC2, reset_ref low on the right,
  latch and comp at the top, under the delay row and the core's output, and the rest at the
  bottom, where the macro's pins are. The routed logic passes Magic's and KLayout's DRC and netgen's
  LVS as part of the assembled macro (``signoff run signoff/macro.toml``).

The SDC constrains a 2 MHz clock with a 5 % derate, early and late. ``comp`` has a minimum input
delay of 1.95 ns, the comp_hold figure of the hold bench at fast_hot with this routed netlist and
the extracted core while the other leaves and the kit cells came from their schematics. With every
leaf and kit cell extracted the bench gives 2.63 ns, so 1.95 ns is kept as the harder case for hold.
The maximum is 450 ns, since the latch fires at the falling edge and decides
within 200 ns. PD's release settles within 125 ns of the falling edge. The plate drives, sample and
reset_ref must settle within 50 ns of the rising edge, latch within 50 ns of either edge, and DATA and
EOC 20 ns ahead of the next rising edge, where the microcontroller captures them.

``flow/figures.py`` (the ``flow`` bench) reads the route log, its metrics and its marker report,
which must agree, and times the routed netlist with its SPEF in one OpenSTA session for each corner
(``flow/timing.tcl``), with the derate set again and the clock propagated:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Row
   * - Flip-flops
     - 19
     - 19
     - flip_flops, at most 20
   * - Violations after detailed routing
     - 0
     -
     - route, 0
   * - Worst setup slack
     - 43.793 ns, layer[0] to ref_on[5]
     - 48.208 ns, the same path
     - setup_slack, at least 0
   * - Worst hold slack
     - 0.610 ns, clk to latch
     - 0.234 ns, clk to latch
     - hold_slack, at least 0
   * - Worst hold slack from comp
     - 1.328 ns, to decisions[7]
     - 1.726 ns, to decisions[7]
     - part of hold_slack

The RTL has 20 flip-flops; synthesis drops decisions[0], which is written in the last trial and read
nowhere, since the last decision goes straight into data[0]. The routed block holds 126 cells, 25 of
them tap cells (127 fill cells aside), 1,152 um2 of cells on a 2,314 um2 die (65 % of its core).

The hold from comp needs about 0.22 ns at fast (1.95 ns of input delay less 1.726 ns of slack), so
the 1.55 ns that the hold bench gives at fast_hot with the schematic core and this netlist would also
pass (``signoff sim signoff/asar8.toml hold --corner fast_hot --schematic``). The review's case H1 asked the flow to take the hold at the pins, never the d_cosim
bridge delay: the hold bench has no bridges.

.. figure:: logic_layout.png

   The routed control logic, 48 x 48 um (``make plot``, from ``build/flow``'s 6_final.gds).

Gate level
----------

``flow/gates.sh`` (the ``gates`` bench) compiles the routed netlist ``6_final.v``, renamed
``sar_logic_gates``, with the kit's functional Verilog models (``primitives.v`` and
``sky130_fd_sc_hd.v``, a unit delay in each flip-flop) beside the model and the logic bench. The
routed netlist takes the same CLK, PD and comp as the RTL, and every output of both is compared 20 ns
after each clock edge: 5,797 half cycles, 2,898 of them with the clock low, 0 mismatches
(``mismatches``). It refuses a routed netlist older than the RTL. As a check that it can fail, one
nand2_1 of a copy of the routed netlist was swapped for a nor2_1 by hand: 5,768 mismatches.

Netlist for the transistor benches
----------------------------------

``scripts/netlist_to_spice.py`` types the routed netlist out as kit-cell subcircuits, leaving out
tap and fill cells, which hold no devices (101 cells, 19 flip-flops). With it, at the corners
where each row is judged (``signoff run``, every leaf and kit cell extracted):

- hold: comp held 2.625 ns after the CLK edge at fast_hot and 3.614 ns at tt (row comp_hold, at
  least 1 ns); both conversions give 172 at fast_hot and 171 at tt for 537.79 mV (row run_codes).
- run: 31.27 uW at tt, of which the logic draws 4.56 uW (a copy of the run bench with a meter in the
  logic's supply, run once for the datasheet). With the kit cells from their own netlists the logic
  drew 2.46 uW, and the Yosys netlist before the flow 1.7 uW. The routed netlist adds the clock
  tree's six clkbuf_4 and the buffers of timing repair to the Yosys netlist. What each draws was not
  metered.
- sleep: 2.67 uA at fast_hot, of which the logic draws 2.29 uA (a copy of the sleep bench with the
  same meter), 1.11 uA with the kit cells from their own netlists and 0.69 uA with the Yosys
  netlist.

The 10-bit logic
----------------

At WIDTH 10 the shift register S and the output register O have 10 bits and the counter K 4 bits.
A mode flip-flop M takes the resolution input ``res`` at the rising edge that clears F, so a change
of RES takes effect at the next conversion and never during a search. PD resets M to 1. With M = 1
the logic converts 10 bits in 12 cycles (166.7 kS/s at 2 MHz). With M = 0 it converts 8 bits in 10
cycles and loads the code left-aligned on data[9:2], with data[1:0] low, so both modes read on one
scale.

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Drives or reads
   * - clk, pd, comp
     - 1
     - as in asar8
   * - res
     - 1
     - resolution, high for 10 bits, read as F clears
   * - sample, reset_ref, latch, eoc
     - 1
     - as in asar8
   * - ref_on[9:2], gnd[9:2]
     - 8
     - DAC2's bits 7 to 0, with asar8's decode
   * - ref_on[1], gnd[1]
     - 1
     - the half-unit plate of lsb_array on Y
   * - ref_on[0], gnd[0]
     - 1
     - the quarter-unit plate of lsb_array on Y
   * - data[9:0]
     - 10
     - the code

The sampling cycles are those of asar8. The Y plates rest at VREF (ref_on = 1) in sampling, in
power-down, before Y is released and through every 8-bit conversion, so the sampling code is
ref_on = 10'b1000000011 and gnd is the complement of ref_on on every bit.

.. list-table::
   :header-rows: 1

   * - Cycle
     - F, K
     - Action at 10 bits (M = 1)
     - Action at 8 bits (M = 0)
   * - 1
     - 1, 6
     - Z tracks VIN, Y held at ground, ``eoc`` high
     - the same
   * - 2
     - 1, 7
     - Z tracks VIN, Y released, RES read at the rising edge that ends the cycle
     - the same
   * - 3 to 10
     - 0, 0 to 7
     - trial of DAC2's bit 7 - K, as in asar8
     - the same; K = 7 is the last trial
   * - 11
     - 0, 8
     - ref_on[1] drops to 0, Y falls by half an 8-bit LSB and the trial tests VIN against (c + 1/2) LSB8
     -
   * - 12
     - 0, 9
     - ref_on[1] follows the ninth decision and ref_on[0] drops to 0, testing VIN against (c + 1/4)
       or (c + 3/4) LSB8, in the last trial
     -

After the eighth decision DAC2 holds the decided bits inverted (B2 = 255 - c), so Z - Y lies between
-1 and 0 LSB8 and a Y plate lowers Y for its trial. A decision of 1 puts the plate back at VREF, a 0
leaves it at ground. After power-down the first code comes 17 edges after PD is released at 10 bits
and 15 edges in 8-bit mode.

The RTL has 26 flip-flops: S (10), K (4), F, O (10) and M. All 26 remain after synthesis. Unlike
asar8, where decisions[0] is dropped, the 10-bit synthesis reads decisions[0] in the decode of
states that the sequence never reaches, where the index of the shift register falls outside it.

Two branches at the two widths
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 8-bit sequencer and decode sit in a generate branch of their own, written as asar8 signed them
off, and the 10-bit logic in the other. Yosys names its intermediate cells with a running count and
ABC's mapping follows those names, so a rewrite that gives the same 8-bit function still gives
another netlist (``doc/failures/logic_netlist_under_rewrite.rst``). With the branches, ``make flow``
gives the same synthesised and routed asar8 netlist, line for line, as before the width parameter.

The port ``res`` exists at both widths in the RTL, and the 8-bit logic never reads it. The asar8 flow
drops the port before synthesis (``flow/no_res_pin.tcl``), so asar8's routed block, its SPICE
netlist, the macro's layout and its LVS keep the pin list that they had. The d_cosim view of asar8
(``benches/sar_logic_cosim.inc``) ties the RTL's ``res`` to its vdd inside the subcircuit, and the
gate-level run leaves it out of the routed netlist's instance at 8 bits.

Logic bench at 10 bits
~~~~~~~~~~~~~~~~~~~~~~

You run the bench and its reset test at 10 bits from the project's root with::

    iverilog -g2012 -P logic_tb.WIDTH=10 -P logic_reset_tb.WIDTH=10 -s logic_tb -s logic_reset_tb \
      -o "$SIGNOFF_DIR/logic10.vvp" rtl/sar_logic.sv model/asar8_model.sv model/logic_tb.sv
    vvp -n "$SIGNOFF_DIR/logic10.vvp" +parameters=model/ideal_parameters.txt +seed=1

The model (``model/asar8_model.sv``) takes the same WIDTH and the Y plates' steps from the parameter
file, ``lsb1_weight_lsb`` and ``lsb0_weight_lsb`` in 8-bit LSBs (0.5 and 0.25 in
``model/ideal_parameters.txt``). It demands them only above 8 bits. The bench keeps its own reference
of F, K and M and checks every output as at 8 bits, with the Y plates in their own sense, the
latch evaluations of each conversion (10 or 8), the first code after a wake (17 or 15 edges), and
the code floor(VIN / LSB10) at 10 bits or 4 floor(VIN / LSB8) in 8-bit mode. Its inputs are every
10-bit code once at 10 bits, then every 8-bit code once in 8-bit mode, then the two modes mixed.
An 8-bit input sits 0.4 rather than half an LSB8 above its threshold, because half an LSB8 is a
10-bit threshold. The bench sets RES for the next conversion either in trial 5 or in the cycle just
before it is read, and in every fourth conversion it first flips RES in trial 2, which the search
must ignore. Power-down is asserted in trial 3 at 10 bits, in trial 8 (the half plate at ground),
in trial 5 in 8-bit mode and with EOC high, and the wakes alternate between the two modes.

A run on this revision gave 1,359 conversions, 283 of them in 8-bit mode, 301,594 checks, all 1,024
codes at 10 bits and all 256 in 8-bit mode, and 0 failures (``failures``). The reset test, with
RES unknown too, gave 0 unknown bits in nine samples of 34 bits (``reset_unknowns``).

The planted bug ``tests/faults/y_plate_sense.patch`` drives the Y plates with DAC2's sense, which
is the sign that finding E1 of the design review corrected. Applied to a copy, it gave 64,187 failures
at 10 bits, with 257 of the 1,024 codes right, and no failure at 8 bits. The 8-bit bug
``tests/faults/decode_bit_index.patch`` now patches the 8-bit branch and still gives 7,203 failures
at 8 bits.

Flow at 10 bits
~~~~~~~~~~~~~~~

``make flow`` also runs ``flow/run.sh build/flow10 flow/config10.mk``. The configuration reads the
asar8 one and changes the top to ``flow/sar_logic10.sv``, which holds ``sar_logic`` at WIDTH 10 under
the name ``sar_logic10``, so that the routed cell and its GDS carry that name. Its pins
(``flow/pins10.tcl``) follow asar8's sides: DAC2's drives low on the left, the Y plates' drives low
on the right beside reset_ref, since lsb_array sits beside the reference array, latch and comp at
the top, and ``res`` at the bottom with the other macro pins. ``res`` takes PD's timing in the SDC,
since the microcontroller sets it from the same falling-edge register. The clock tree is built
without a dummy load cell (``doc/failures/clock_dummy_load.rst``).

Figures of ``python3 flow/figures.py --work build/flow10`` on this revision's routed block, routed
netlist with its SPEF:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Flip-flops
     - 26
     - 26
   * - Violations after detailed routing
     - 0
     -
   * - Worst setup slack
     - 42.698 ns, layer[0] to ref_on[7]
     - 47.928 ns, the same path
   * - Worst hold slack
     - 0.670 ns, clk to latch
     - 0.251 ns, clk to latch
   * - Worst hold slack from comp
     - 1.298 ns, to data[0]
     - 1.713 ns, to data[0]

The routed block holds 249 cells, 46 of them tap cells (296 fill cells aside), 2,052 um2 of cells on
a 63.5 x 63.5 um die (61 % of its core). The flow took 108 s of wall time here.

``flow/gates.sh 10`` runs the gate-level check on ``build/flow10``: 31,605 half cycles, 15,802 of them
with the clock low, 0 mismatches (``mismatches``).

``make`` types the routed netlist out as ``spice/sar_logic10.spice`` (subcircuit ``sar_logic10``,
203 cells, 26 flip-flops) with the ports ``clk pd comp res sample reset_ref ref[9:0] gnd[9:0] latch
data[9:0] eoc vdd vss``. ``benches/sar_logic10_cosim.inc`` is the d_cosim view with the same
subcircuit name and port order, running ``build/logic/sar_logic10.vvp``. A short ngspice run of this
view with comp held high, by hand, gave 1023 with RES high and 1020 after RES fell, and the first EOC
17 edges after PD's release. The same run of asar8's view, with its tied ``res``, gave 255 and the
first EOC after 15 edges. No transistor bench was run at 10 bits.
