Schematic against extracted layout
==================================

Every analog leaf is drawn, and ``signoff/asar8.toml`` gives each its layout key, so every converter
bench simulates the core, both arrays, the switch and its dummy and the bias as Magic extracts them
from ``build/gds/``: the drawn devices with their junctions and the wiring capacitance, with no wire
resistance. Every kit cell is extracted the same way from the kit's layout (``parasitics = "c"``).
The wiring between the blocks is the assembled macro's extracted load on each net
(``benches/wires.inc``), and the macro itself runs extracted as one block in its own bench. The schematic figures below
come from the same decks run with ``--schematic``, which simulates each leaf's hand-written netlist
in ``spice/`` (whose fingers and junctions follow the drawing) and the kit cells' own netlists. Every
run is ``signoff sim CONFIG BENCH --corner NAME -j 1`` of this revision unless it names
``signoff run`` or ``make crossings``.

Offset
------

Systematic offset is the trip point with no mismatch (``signoff sim signoff/core.toml match --samples
0``), sigma the spread over fixed-seed mismatch samples (``signoff run signoff/core.toml`` for the
extracted 30-sample figures, ``signoff sim signoff/core.toml match --schematic`` for the schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - View
     - tt
     - slow_cold
     - fast_hot
   * - systematic offset
     - schematic
     - -0.115 mV
     - -0.020 mV
     - -0.258 mV
   * - systematic offset
     - extracted
     - +0.276 mV
     - +0.108 mV
     - +0.489 mV
   * - sigma, 30 samples
     - schematic
     - 3.08 mV
     - 3.06 mV
     - 3.11 mV
   * - sigma, 30 samples
     - extracted
     - 3.81 mV
     - 3.70 mV
     - 3.88 mV
   * - sigma, 300 samples
     - schematic
     - 3.23 mV
     -
     -
   * - sigma, 300 samples
     - extracted
     - 3.41 mV
     -
     -

The layout adds 0.39 to 0.75 mV of systematic offset, inside the 1 mV budget at every signoff
corner and crossing (``doc/crossings.rst``). The extracted capacitances show where it comes from:
pre1 has 13.10 fF to ground against 12.62 fF on pre2, and latchb couples 2.41 fF into out1 against
2.23 fF into out2. A first drawing with all shared nets on one side gave -5.1 mV at tt
(``doc/failures/latch_routing_offset.rst``).

The 30-sample sigmas differ by about a fifth between the views, because Magic numbers the devices
in its own order and the fixed seeds then draw each device a different threshold. With 300 samples at
tt, where one sigma estimate spreads by about 4 %, the two views lie 5 % apart, and both agree with the
3.05 mV sum of the offset sources (``doc/mismatch.rst``).

Drawn leaves
------------

Each leaf's own figures, from its short benches with the leaves that load it, in the converter's
configuration. The extracted figures at tt, slow_cold and fast_hot are those of ``make crossings``
(``doc/crossings.rst``), where the same benches also run at the four crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - View
     - tt
     - slow_cold
     - fast_hot
   * - unit capacitor C_u (fF)
     - dac_weight
     - both
     - 91.1
     - 104.5
     - 78.8
   * - top-plate parasitic C_p (fF)
     - dac_weight
     - schematic
     - 61.7
     - 50.6
     - 60.2
   * - top-plate parasitic C_p (fF)
     - dac_weight
     - extracted
     - 73.5
     - 63.6
     - 70.5
   * - gain error of the array (%)
     - dac_weight
     - schematic
     - -0.115
     - -0.188
     - -0.082
   * - gain error of the array (%)
     - dac_weight
     - extracted
     - -0.063
     - -0.139
     - -0.031
   * - gain error from the pedestal (%)
     - switch_leak
     - schematic
     - +0.074
     - +0.032
     - +0.126
   * - gain error from the pedestal (%)
     - switch_leak
     - extracted
     - +0.074
     - +0.039
     - +0.126
   * - gain error, both terms (%)
     - both
     - extracted
     - +0.010
     - -0.100
     - +0.095
   * - group weights w7 to w0 (LSB)
     - dac_weight
     - extracted
     - 128.07, 64.056, 32.019, 16.009, 8.003, 4.003, 2.001, 0.999
     - 128.25, 64.068, 32.023, 16.009, 7.998, 4.003, 2.001, 1.000
     - 127.92, 64.089, 32.037, 16.025, 8.010, 4.003, 2.000, 0.999
   * - top plate to 0.1 LSB after the MSB step (ns)
     - dac_settle
     - schematic
     - 57.5
     - 73
     - 50.5
   * - top plate to 0.1 LSB after the MSB step (ns)
     - dac_settle
     - extracted
     - 63
     - 86
     - 57
   * - tracking error after 1 us (LSB)
     - switch_ron
     - schematic
     - 0.00006
     - 0.026
     - 0.00008
   * - tracking error after 1 us (LSB)
     - switch_ron
     - extracted
     - 0.00002
     - 0.033
     - 0.00005
   * - worst switch on-resistance (kOhm)
     - switch_ron
     - both
     - 1.10 at 0.50 V
     - 3.02 at 0.68 V
     - 0.95 at 0.21 V
   * - sampling pedestal, VIN 0 to 0.8 V (mV)
     - switch_leak
     - schematic
     - -0.42 to +0.17
     - -0.30 to -0.04
     - -0.57 to +0.44
   * - sampling pedestal, VIN 0 to 0.8 V (mV)
     - switch_leak
     - extracted
     - -0.40 to +0.19
     - -0.29 to +0.03
     - -0.54 to +0.47
   * - preamp tail current (uA)
     - core_headroom
     - both
     - 7.64
     - 6.71
     - 8.43
   * - area (um2)
     - ``signoff run`` of each leaf's configuration
     - layout
     - core 1,600, dac_array 24,277, sample_switch 114, bias 242
     -
     -

The drawn array adds 10 to 13 fF to C_p: 3.9 fF from its top plate to vss, the rest from the wiring
that each unit's top plate couples to its own bottom plate, which is about 1.4 fF a unit and scales
with each group. The termination was trimmed for the drawn array (``scripts/gen_dac_array.py``), so
the schematic arrays now read about 0.05 % low in gain. The drawn switch and bias change little: the
switch's mesh of fingers adds 3.0 fF of wiring to top, and the tail current is a DC figure that agrees
to nine digits. dac_settle is 13 ns slower at slow_cold on the drawn array, from the resistance-free
but larger capacitance of the bottom-plate lines.

comp hold
---------

The hold bench (logic as kit cells, no d_cosim bridges) at fast_hot: ``comp`` changes 2.63 ns after
the rising CLK edge at the pin on the extracted converter (``signoff run``, row ``comp_hold``, at
least 1 ns) and 1.55 ns on the schematic. The extracted latch's wiring slows its reset, and the
extracted kit cells slow the delay line, which both lengthen the hold, so the schematic figure is the
smaller one. With only the core extracted it was 1.95 ns, and the flow keeps that figure as its minimum
input delay on ``comp`` (``flow/constraint.sdc``), the harder case for hold; its hold check from
``comp`` then has 1.726 ns of slack, so the schematic's 1.55 ns would leave about 1.33 ns.

Convert residuals
-----------------

The convert bench reads Z - Y 1 ns before the clock edge that fires each decision. For each held input
it prints that difference at the decision whose ideal threshold lies nearest the input
(``residual_N_mv``), beside the ideal VIN minus threshold (``ideal_N_mv``). The comparator decides 1
where Z - Y exceeds its offset, so the residual less the systematic offset tells each code. The
extracted figures are those of ``signoff run``.

.. list-table::
   :header-rows: 1

   * - VIN
     - Trial
     - Ideal
     - tt sch.
     - tt extr.
     - slow_cold sch.
     - slow_cold extr.
     - fast_hot sch.
     - fast_hot extr.
   * - 537.790 mV
     - bit 2, threshold 172
     - +0.290 mV
     - -0.539 (171)
     - -0.220 (171)
     - -0.712 (171)
     - -0.428 (171)
     - +0.081 (172)
     - +0.428 (171)
   * - 799.560 mV
     - bit 0, threshold 255
     - +2.685 mV
     - +1.607 (255)
     - +2.010 (255)
     - +1.187 (255)
     - +1.543 (255)
     - +2.419 (255)
     - +2.862 (255)
   * - 617.310 mV
     - bit 1, threshold 198
     - -1.440 mV
     - -2.361 (197)
     - -2.025 (197)
     - -2.578 (197)
     - -2.268 (197)
     - -1.666 (197)
     - -1.300 (197)
   * - 374.780 mV
     - bit 3, threshold 120
     - -0.220 mV
     - -0.793 (119)
     - -0.580 (119)
     - -0.867 (119)
     - -0.676 (119)
     - -0.386 (119)
     - -0.155 (119)
   * - 143.500 mV
     - bit 1, threshold 46
     - -0.250 mV
     - -0.465 (45)
     - -0.377 (45)
     - -0.447 (45)
     - -0.369 (45)
     - -0.389 (45)
     - -0.297 (45)
   * - 1.120 mV
     - bit 0, threshold 1
     - -2.005 mV
     - -2.138 (0)
     - -2.129 (0)
     - -2.064 (0)
     - -2.054 (0)
     - -2.224 (0)
     - -2.207 (0)

Residuals in mV, with the code in brackets. Every one of the 36 codes follows from the residual and
the systematic offset of the same view and corner: at tt, 537.790 mV leaves -0.220 mV on the
extracted converter, below the core's +0.276 mV offset, and gives 171; at fast_hot it leaves
+0.428 mV, below the +0.489 mV offset, and gives 171 too. Each such code is within the row's one
code. The extracted residuals lie 0.17 to 0.51 mV lower than before the array was redrawn so that
every bit's units carry the same coupling (``doc/failures/array_midscale_step.rst``). Of that, Y's
level in the model's arrays block run at tt rose by 0.17 mV (y from 128.182 to 128.237 LSB); the rest
was not broken down.

On the schematic the residuals sit up to 0.45 mV lower, most at the largest inputs, which is the
gain of the schematic arrays with a termination trimmed for the drawn ones (about -0.05 % against the
drawn array), with the schematic core's own offset beside it. The schematic columns are from
``signoff sim signoff/asar8.toml convert --schematic`` at each corner of this revision. The extracted
residuals depart from the ideal by up to 1.14 mV (799.560 mV at slow_cold), which is Y's level, the
sampling pedestal and the array's gain together
(``doc/crossings.rst``), all of which the real-number model takes from its block runs. The wiring
between the blocks is the macro's extracted load in both views (``benches/wires.inc``).

Decision delay
--------------

The decision bench of ``analysis/asar8.toml`` (``signoff sim analysis/asar8.toml decision --corner
NAME``, run at this revision in both views) fires the latch with both inputs on array-sized
capacitors, at the trip point plus an overdrive, and takes the delay from the latch clock to
``comp``. The time constant comes from the decade
between 100 and 10 uV of overdrive.

.. list-table::
   :header-rows: 1

   * - Figure
     - View
     - tt
     - slow_cold
     - fast_hot
   * - delay at 1 mV
     - schematic
     - 0.76 ns
     - 1.99 ns
     - 0.50 ns
   * - delay at 1 mV
     - extracted
     - 2.48 ns
     - 7.40 ns
     - 1.58 ns
   * - delay at 1 uV
     - schematic
     - 0.92 ns
     - 2.55 ns
     - 0.56 ns
   * - delay at 1 uV
     - extracted
     - 3.65 ns
     - 16.40 ns
     - 2.31 ns
   * - time constant
     - schematic
     - 0.018 ns
     - 0.21 ns
     - below 0.001 ns
   * - time constant
     - extracted
     - 0.16 ns
     - 1.52 ns
     - 0.11 ns

The extracted latch is three to four times slower. Its devices are near minimum size (1/0.15 PMOS,
0.5/0.15 NMOS), and the wiring on out1 and out2 (4.5 fF to ground, 3.8 fF to VDD and 4.4 fF between
them) and on mid1 and mid2 (about 14 fF each) is several times the devices' own capacitance. The
decision still comes 230 ns before the capturing edge at slow_cold, and the time constant puts the
overdrive that would not resolve in time near 1e-72 V, so the layout was not changed for speed. On the
schematic, the delay at slow_cold does not rise monotonically between 10 and 1 uV (2.65 and 2.55 ns),
nor at fast_hot, which is the bisection's resolution, and its time constants are only rough figures.

The assembled macro
-------------------

The macro's own bench (``benches/macro.sp``, row ``macro_codes`` of ``signoff run signoff/macro.toml``)
converts 537.790 mV twice at tt on the whole macro as Magic extracts it, the logic's cells and
routing and every wire between the blocks included. Both conversions give 171, the code that the
convert bench gives for the same input at tt on the converter of ``signoff/asar8.toml``, whose top
level is a schematic with the extracted wiring as loads. The two views of the converter therefore
agree on this input. It lies 0.29 mV above the threshold of 172, and its closest decision falls
below the core's systematic offset in both, as in the residuals above.

The wiring between the blocks comes from the macro's extraction, less each leaf's own extraction of
the ports on the net (``make wiring``, ``meas/wiring.py``). Where two ports of one leaf join in the
macro, as the dummy switch's vin and top on Y, the capacitance between them leaves the sum. These
are the loads that the converter's benches carry in ``benches/wires.inc``.

.. list-table::
   :header-rows: 1

   * - Net
     - From
     - To
     - Extracted wiring
     - Earlier estimate
   * - z
     - DAC2's top plate
     - core input, sampling switch
     - 2.62 fF
     - 4 fF
   * - y
     - DAC1's top plate
     - core input, dummy switch
     - 2.61 fF
     - 4 fF
   * - comp
     - core output
     - logic
     - 11.0 fF
     - 3 fF
   * - latch_late
     - delay row
     - core latch input
     - 3.24 fF
     - 3 fF
   * - sample
     - logic
     - switch, DAC1's MSB drive and sample inverter
     - 80.6 fF
     - 5 fF
   * - reset_ref
     - logic
     - DAC1's reset
     - 11.3 fF
     - 5 fF
   * - bias
     - bias mirror
     - preamp tail
     - 1.91 fF
     - 5 fF

The sample line runs from the logic up a corridor to the switch and along the bottom of the macro
to DAC1's driver row, about 370 um in all, so it carries the most. Z and Y lie 0.017 fF apart. No net that
switches while the latch decides couples into Z or Y in the extraction.

Magic's extraction of the macro, in the run of the antenna bench (``signoff run signoff/macro.toml``),
leaves four feedback entries that are not antenna errors, each "device missing 1 terminal". Their boxes
fall on the four dummies whose every terminal is one net: the two edge devices of the preamp's input
row (``xedge1`` and ``xedge2`` in ``spice/core.spice``, all on the tail's source node) and the two
dummies of the bias row (``xdummy1`` and ``xdummy2`` in ``spice/bias.spice``, all on vdd). Magic
ties the missing terminal to that same net, and LVS matches the four to the schematic's dummies. The
core's and the bias's own extractions give the same two entries each, read from a Magic run of
``extract all`` on each leaf's GDS. The antenna bench prints these entries and does not count them.

Other rows
----------

The converter rows of ``signoff run signoff/asar8.toml`` on the extracted leaves are in the README's
results table, and the tail headroom, a DC figure, gives 107.6 mV at slow_cold in both views.
