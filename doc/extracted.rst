Schematic against extracted core
================================

Once the core was drawn (``scripts/draw_core.py``), ``signoff/asar8.toml`` gave it its layout key, so
every converter bench simulates the core as Magic extracts it from ``build/gds/core.gds``: the drawn
devices with their junctions, and 225 fF of wiring capacitance (no wire resistance). The other blocks
are still simulated from their schematics with estimated wire loads. The schematic figures below come
from the same decks run with ``--schematic``, which simulates ``spice/core.spice``, whose fingers and
junctions follow the drawing. Every run is ``signoff sim CONFIG BENCH --corner NAME -j 1`` of this
revision.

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

comp hold
---------

The hold bench (logic as kit cells, no d_cosim bridges) at fast_hot, ``signoff sim signoff/asar8.toml
hold --corner fast_hot``: ``comp`` changes 1.31 ns after the rising CLK edge at the pin with the
schematic core and 1.74 ns with the extracted core (row ``comp_hold``, at least 1 ns). At tt the
extracted core gives 2.36 ns. The extracted core's wiring slows the latch's reset, which lengthens the
hold, so the schematic figure is the smaller one. These figures were taken with the logic as its
Yosys netlist. With the routed netlist from the kit's OpenROAD flow (``doc/logic.rst``) the same bench
gives 1.95 ns with the extracted core and 1.51 ns with the schematic core at fast_hot, and 2.60 ns
extracted at tt. The flow takes the extracted figure at fast_hot, 1.95 ns, as its minimum input
delay on ``comp``; its hold check from ``comp`` then has 1.712 ns of slack, so the schematic's
1.51 ns would leave about 1.27 ns.

Convert residuals
-----------------

The convert bench reads Z - Y 1 ns before the clock edge that fires each decision. For each held input
it prints that difference at the decision whose ideal threshold lies nearest the input
(``residual_N_mv``), beside the ideal VIN minus threshold (``ideal_N_mv``). The comparator decides 1
where Z - Y exceeds its offset, so the residual less the systematic offset above tells each code.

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
     - +0.071 (172)
     - +0.239 (171)
     - -0.099 (171)
     - +0.049 (171)
     - +0.687 (172)
     - +0.879 (172)
   * - 799.560 mV
     - bit 0, threshold 255
     - +2.685 mV
     - +2.527 (255)
     - +2.766 (255)
     - +2.109 (255)
     - +2.317 (255)
     - +3.337 (255)
     - +3.609 (255)
   * - 617.310 mV
     - bit 1, threshold 198
     - -1.440 mV
     - -1.654 (197)
     - -1.463 (197)
     - -1.876 (197)
     - -1.708 (197)
     - -0.963 (197)
     - -0.744 (197)
   * - 374.780 mV
     - bit 3, threshold 120
     - -0.220 mV
     - -0.376 (119)
     - -0.251 (119)
     - -0.447 (119)
     - -0.337 (119)
     - +0.026 (120)
     - +0.167 (119)
   * - 143.500 mV
     - bit 1, threshold 46
     - -0.250 mV
     - -0.323 (45)
     - -0.262 (45)
     - -0.302 (45)
     - -0.247 (45)
     - -0.250 (45)
     - -0.188 (45)
   * - 1.120 mV
     - bit 0, threshold 1
     - -2.005 mV
     - -2.163 (0)
     - -2.163 (0)
     - -2.085 (0)
     - -2.085 (0)
     - -2.251 (0)
     - -2.253 (0)

Residuals in mV, with the code in brackets. Every one of the 36 codes follows from the residual and
the systematic offset of the same view and corner: at tt, 537.790 mV leaves +0.239 mV on the
extracted core, below its +0.276 mV offset, and gives 171, where the schematic's +0.071 mV lies above
its -0.115 mV and gives 172. At fast_hot, 374.780 mV leaves +0.167 mV on the extracted core, below
its +0.489 mV offset, and gives 119, where the schematic's +0.026 mV gives 120. Each such code is
within the row's one code.

The extracted core moves the residuals by 0 to +0.27 mV, about in proportion to the input (+0.24 mV
at 799.560 mV, 0.00 mV at 1.120 mV), which is a change of gain: the drawn core's input capacitance and
wiring raise the top-plate parasitic C_p from 63.9 to 72.3 fF at tt (``dac_weight``, unit 91.1 fF),
and the array's gain error from 0.000 % to +0.036 %. At fast_hot C_p is 69.6 fF on a 78.8 fF unit,
still below one unit. The residual's own departure from the ideal, up to 0.92 mV at fast_hot, is the
front end's: the sampling pedestal and the array's gain (``doc/crossings.rst``). The real-number model
is to take both from block runs.

Decision delay
--------------

The decision bench of ``analysis/asar8.toml`` (``signoff sim analysis/asar8.toml decision --corner
NAME``) fires the latch with both inputs on array-sized capacitors, at the trip point plus an
overdrive, and takes the delay from the latch clock to ``comp``. The time constant comes from the decade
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
     - 2.47 ns
     - 7.40 ns
     - 1.58 ns
   * - delay at 1 uV
     - schematic
     - 0.92 ns
     - 2.55 ns
     - 0.59 ns
   * - delay at 1 uV
     - extracted
     - 3.64 ns
     - 16.39 ns
     - 2.31 ns
   * - time constant
     - schematic
     - 0.021 ns
     - 0.20 ns
     - 0.003 ns
   * - time constant
     - extracted
     - 0.17 ns
     - 1.52 ns
     - 0.11 ns

The extracted latch is three to four times slower. Its devices are near minimum size (1/0.15 PMOS,
0.5/0.15 NMOS), and the wiring on out1 and out2 (4.5 fF to ground, 3.8 fF to VDD and 4.4 fF between
them) and on mid1 and mid2 (about 14 fF each) is several times the devices' own capacitance. The
decision still comes 230 ns before the capturing edge at slow_cold, and the time constant puts the
overdrive that would not resolve in time near 1e-72 V, so the layout was not changed for speed. On the
schematic, the delay at slow_cold does not rise monotonically between 10 and 1 uV (2.63 and 2.55 ns),
which is the bisection's resolution, and its time constant is only a rough figure.

Other rows
----------

The converter rows of ``signoff run signoff/asar8.toml`` with the extracted core are in the README's
results table. The tail headroom is a DC figure and gives 107.6 mV at slow_cold in both views.
