Comparator offset and its sources
=================================

The comparator's offset is set by threshold mismatch in the preamp. The kit's models draw mismatch as a threshold shift alone, with a sigma of A / sqrt(W L) for each device, where A is 3.356 mV um for nfet_01v8, 5.856 mV um for pfet_01v8 and 10.89 mV um for pfet_01v8_lvt (``models_global.spice`` of sky130A). The difference of a pair is sqrt(2) times that.

Sources
-------

The ``offset_sources`` bench of ``analysis/asar8.toml`` shifts the threshold of one side of each pair by 1 mV and finds the trip point again by bisection, so it gives the input-referred offset per millivolt of threshold (the gain in the table). Multiplied by the pair's threshold sigma, that gives each pair's share of the offset sigma. You run it with ``signoff sim analysis/asar8.toml offset_sources --corner tt --schematic``. The figures below come from the schematic with the drawn fingers.

.. list-table::
   :header-rows: 1

   * - Pair
     - Devices, one side
     - Gain (tt)
     - Share at tt
     - Share at slow_cold
     - Share at fast_hot
   * - Input pair
     - pfet_01v8 28/0.35
     - 0.98
     - 2.60 mV
     - 2.63 mV
     - 2.60 mV
   * - Diode loads
     - nfet_01v8 1.5/2
     - 0.39
     - 1.06 mV
     - 1.01 mV
     - 1.10 mV
   * - Cross-coupled loads
     - nfet_01v8 1.25/2
     - 0.31
     - 0.93 mV
     - 0.94 mV
     - 1.00 mV
   * - Latch inputs
     - pfet_01v8_lvt 8/1
     - 0.05
     - 0.27 mV
     - 0.34 mV
     - 0.27 mV
   * - Latch PMOS
     - pfet_01v8 1/0.15
     - 0.03
     - 0.70 mV
     - 0.13 mV
     - 0.20 mV
   * - Latch NMOS
     - nfet_01v8 0.5/0.15
     - below 0.002
     - 0.01 mV
     - 0.00 mV
     - 0.02 mV
   * - Sum of squares
     -
     -
     - 3.05 mV
     - 2.99 mV
     - 3.01 mV

The sum agrees with the 30-sample sigma of the ``match`` bench (3.1 to 3.4 mV on the schematic, an estimate that spreads by about 13 %). The input pair sets three quarters of the variance, and the two load pairs most of the rest. The latch contributes little, because the preamp's gain of about 10 divides it.

Stretch attempt at 2 mV
-----------------------

To halve the variance, every pair that matters must grow in area. The input pair's gate, and its Miller part, make up most of the top-plate parasitic C_p, which must stay below one unit capacitor at every corner so that the termination can be trimmed. Today C_p is 63.9 fF on a 91.1 fF unit at tt and 63.6 fF on 78.8 fF at fast_hot (``dac_weight``, schematic), so C_p can grow by about 15 fF, about a fifth.

Two sizings were simulated on the schematic before the core was drawn (one device for each side, not yet split into fingers), each with the input pair, the loads, the cross pair and the latch inputs scaled in area and the loads kept at their W/L. The match figures are 30-sample sigmas from ``match`` integrated with Gear, C_p comes from ``dac_weight`` and the headroom from ``core_headroom``.

.. list-table::
   :header-rows: 1

   * - Sizing
     - Offset sigma (tt, slow_cold, fast_hot)
     - C_p at tt (unit 91.1 fF)
     - C_p at fast_hot (unit 78.8 fF)
     - Tail headroom at slow_cold
   * - Present, 1x
     - 3.40, 3.34, 3.37 mV
     - 63.9 fF
     - 63.6 fF
     - 103 mV
   * - 1.4x area (pair 39/0.35)
     - 2.83, 2.82, 2.80 mV
     - 83.9 fF
     - 81.4 fF
     - 118 mV
   * - 3x area (pair 84/0.35)
     - 1.85, 1.92, 1.84 mV
     - 163 fF
     - 150 fF
     - 153 mV

The 3x sizing meets 2 mV, but C_p is nearly twice the unit and the gain error reaches 0.42 % at tt and 0.46 % at fast_hot, against the 0.2 % budget, with no termination left to trim. The 1.4x sizing already puts C_p above one unit at fast_hot. Reaching 2 mV within the C_p rule needs a unit capacitor of about 190 fF, which doubles the area of both arrays and the charge that the reference supplies, or an offset trim. Neither is in this design, so the sizes stay at 1x and match_stretch stays listed as missed in ``signoff/pending``.

The drawn core leaves even less room. With the core extracted, C_p is 72.3 fF at tt and 69.6 fF on the 78.8 fF unit at fast_hot (``dac_weight``, make crossings), 9 fF short of one unit, and the match sigma is 3.70 to 3.88 mV over 30 samples (``signoff run signoff/core.toml``) and 3.41 mV over 300 samples at tt (``doc/extracted.rst``).

Third attempt: a larger unit and switch around a 3.4x preamp
-------------------------------------------------------------

The third attempt gives the C_p rule room instead of keeping the unit. It was simulated on the
schematic in a copy of the project, with ``signoff sim signoff/asar8.toml BENCH --corner NAME
--schematic``, and is not kept. In the core, the input pair goes to four 24/0.35 fingers a side (96/0.35,
3.4x the area), and the diode loads, the cross pair and the latch inputs to 3.4x their area at the same
W/L. ``scripts/gen_dac_array.py`` types out a 10.5 um unit (226.8 fF at tt, 2.5x) with its termination
set for 190 fF of top-plate parasitic.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Limit or budget
   * - match, tt, slow_cold, fast_hot (30 samples)
     - offset sigma 1.69, 1.60, 1.60 mV
     - 2 mV (match_stretch)
   * - dac_weight, tt and fast_hot
     - C_p 187.1 fF on a 226.8 fF unit and 166.1 fF on 198.3 fF; gain error -0.005 and -0.002 %
     - C_p below one unit; 0.2 %
   * - core_headroom, slow_cold
     - 160.9 mV, preamp gain 9.9
     - at least 50 mV
   * - dac_settle, slow_cold
     - 176 ns for the MSB step; the other bit steps take up to 299.5 ns (123 ns at 1x)
     - 200 ns
   * - switch_ron, slow_cold
     - tracking error 3.37 LSB after 1 us from 1 kOhm
     - 0.1 LSB (row track)

The array's 2.5x charge breaks tracking, so the sampling switch went to 4x its width (nfet 12/0.5,
pfet_01v8_lvt 48/0.35), and the benches that it touches were run again:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Limit or budget
   * - switch_ron, slow_cold
     - R_on at most 0.63 kOhm, tracking error 0.091 LSB
     - 0.1 LSB (row track)
   * - dac_weight, tt and fast_hot
     - C_p 211.5 fF on 226.8 fF and 189.5 fF on 198.3 fF; gain error +0.037 and +0.044 %
     - C_p below one unit
   * - switch_leak, tt and fast_hot
     - pedestal -0.78 to +0.32 mV and -1.05 to +0.81 mV over VIN; its gain term +0.137 and +0.232 %
       (+0.074 % at tt with the present switch)
     - gain error of array and pedestal, at most 0.2 %

So 2 mV is within reach of the preamp alone, and out of reach of the converter around it. At fast_hot
the pedestal's gain term alone takes 0.232 % and with the array 0.28 %, over the 0.2 % budget. C_p
stands 8.8 fF below one unit at fast_hot on the schematic, where the drawn 1x core already added
6.0 fF (8.4 fF at tt), so the drawn 3.4x core would very likely leave no termination to trim. The lower bits settle
in up to 300 ns against 200 ns, so every bit driver would have to grow about 2.5x as well. VIN would
see about 58 pF instead of 23 pF, the arrays would take 2.5 times their area, and the plates 2.5
times the 3.56 uW that VREF supplies. An offset trim or auto-zero would reach 2 mV without these, and
neither is in this design. The sizes stay at 1x, and match_stretch stays in ``signoff/pending`` as
missed after three recorded attempts, with its best figure on the extracted core of 3.70 to 3.88 mV.
