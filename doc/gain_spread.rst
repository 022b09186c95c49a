Gain spread over the corners
============================

This note records one attempt to narrow the converter's gain error over the corners at its source, which the 10-bit budget asks for. It was run on a copy of the design and was not taken into it (see Conclusion). The converter's gain error is the sum of two terms. The array term (``gain_error_pct`` of ``benches/dac_weight.sp``) comes from the top-plate parasitic C_p against the MIM unit C_u and the termination. The pedestal term (``pedestal_gain_pct`` of ``benches/switch_leak.sp``) is the change of the sampling switch's pedestal from VIN = 0 to 0.8 V, over VREF. A termination trim moves every corner by the same amount, so only a change at the source can narrow the spread between the corners.

The figures below come from these runs, each at tt, slow_cold and fast_hot with ``-j 1`` and an ``--out`` folder of their own:

.. code-block:: sh

   signoff sim signoff/dac_array.toml dac_weight --corner CORNER
   signoff sim signoff/sample_switch.toml switch_leak --corner CORNER
   signoff sim signoff/sample_switch.toml switch_ron --corner CORNER

Without ``--schematic`` the array, the core and the switch are extracted from their drawn layouts. With it, every leaf is a schematic.

Where the spread comes from
---------------------------

On the extracted leaves as they stood, both terms are lowest at slow_cold and highest at fast_hot, so they add.

.. list-table:: Before, extracted, termination of 1.05 um
   :header-rows: 1

   * - Corner
     - C_u (fF)
     - C_p (fF)
     - Array (%)
     - Pedestal (%)
     - Sum (%)
   * - tt
     - 91.1
     - 73.5
     - -0.063
     - +0.074
     - +0.011
   * - slow_cold
     - 104.5
     - 63.6
     - -0.139
     - +0.039
     - -0.100
   * - fast_hot
     - 78.8
     - 70.5
     - -0.031
     - +0.126
     - +0.095

The spread is 0.195 %, of which the array term makes 0.108 % and the pedestal term 0.087 %. In the array term, C_p is device capacitance and stays between 64 and 74 fF while the MIM unit moves from 104.5 to 78.8 fF, so C_p / C_u goes from 0.61 at slow_cold to 0.89 at fast_hot. Any charge that the switch leaves on Z in proportion to VIN acts like more C_p and widens the spread by the same mechanism.

The pedestal was -0.40, -0.22 and +0.19 mV at VIN = 0, 0.4 and 0.8 V at tt, and -0.54, -0.18 and +0.47 mV at fast_hot. Up to about 0.5 V it rises slowly, which is the nfet's channel charge falling as VIN rises. Above that it turns up steeply, which is the lvt pfet turning on as VIN passes its threshold. The pfet's charge at 0.8 V goes with 0.8 V less its threshold, so it moves most with the corner. Both devices leave charge that rises with VIN (fewer electrons from the nfet, more holes from the pfet), so a complementary pair cannot cancel the slope. On the schematic, halving the pfet alone lowered the pedestal term at fast_hot from 0.127 to 0.088 % and left it at 0.034 % at slow_cold, while shrinking the nfet lowered every corner by about the same amount.

Dummy devices on Z were not simulated. Z returns to about VREF/2 at the end of every conversion, so the charge that a dummy holds there does not depend on VIN. The dummy would lower the pedestal term in ``switch_leak``, where Z stays at VIN, and raise C_p in ``dac_weight`` by about as much.

The attempt
-----------

The switch was resized for the least channel charge at the conductance that tracking needs. The pfet went from two fingers of 6/0.35 to two fingers of 3.5/0.35, and the nfet from two fingers of 1.5/0.5 to two fingers of 2.5/0.2. For a given on-resistance the channel charge goes as L squared, so the short nfet carries the lower part of the range with less charge, and the pfet is only as wide as the top of the range at slow_cold needs. The candidates on the schematic were these.

.. list-table:: Candidates, schematic, termination of 1.05 um
   :header-rows: 1

   * - nfet, each finger
     - pfet, each finger
     - Sum at tt, slow_cold, fast_hot (%)
     - Spread (%)
     - Track at slow_cold (LSB)
   * - 1.5/0.5
     - 6/0.35
     - -0.040, -0.153, +0.045
     - 0.198
     - 0.026
   * - 1.5/0.5
     - 3/0.35
     - -0.065, -0.159, -0.004
     - 0.155
     - 0.145
   * - 0.75/0.25
     - 6/0.35
     - -0.076, -0.172, +0.006
     - 0.178
     - 0.121
   * - 3/0.25
     - 3/0.35
     - -0.048, -0.148, +0.018
     - 0.167
     - 0.064
   * - 2/0.2
     - 4/0.35
     - -0.067, -0.167, +0.003
     - 0.170
     - 0.035
   * - 2.5/0.15
     - 3.5/0.35
     - -0.068, -0.169, -0.001
     - 0.168
     - 0.037
   * - 2.5/0.2
     - 3.5/0.35
     - -0.061, -0.160, +0.007
     - 0.168
     - 0.049

The nfet of L = 0.15 gave 0.027 LSB8 of droop at fast_hot, over the 0.025 LSB8 (0.1 LSB10) that the held charge may lose, so L = 0.2 was drawn. The smaller pfet also moves the pedestal's largest value down, which lowers the whole sum by about 0.025 %. The termination was therefore grown from 1.05 to 2.0 um (2.88 to 9.24 fF at tt) to centre the sum again (``CENTRING_FF`` of 9.0 fF and C_p of 72.84 fF in ``scripts/gen_dac_array.py``), with the array drawn with that side.

Results
-------

.. list-table:: After, extracted
   :header-rows: 1

   * - Corner
     - C_p (fF)
     - Array (%)
     - Pedestal (%)
     - Sum, termination of 1.05 um (%)
     - Sum, termination of 2.0 um (%)
   * - tt
     - 72.8
     - -0.039
     - +0.056
     - -0.011
     - +0.016
   * - slow_cold
     - 62.9
     - -0.114
     - +0.028
     - -0.114
     - -0.086
   * - fast_hot
     - 69.6
     - -0.008
     - +0.093
     - +0.059
     - +0.084

The array and pedestal columns are those with the termination of 2.0 um. The spread fell from 0.195 to 0.170 %, so the centred gain error is +-0.085 % (0.87 LSB10 at full scale) in place of +-0.10 %. The pedestal is now -0.36, -0.21 and +0.08 mV at VIN = 0, 0.4 and 0.8 V at tt, and -0.49, -0.20 and +0.25 mV at fast_hot, so the pedestal at 0 V, which counts as fixed error, is also smaller.

The smaller switch costs tracking margin and nothing else that was measured.

.. list-table:: Other figures, extracted
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Limit
   * - Worst on-resistance at slow_cold (switch_ron)
     - 3.02 kOhm at 0.68 V
     - 3.67 kOhm at 0.77 V
     - 4 kOhm
   * - Tracking error at slow_cold (row track)
     - 0.033 LSB
     - 0.061 LSB
     - 0.1 LSB
   * - Droop over 4.5 us at fast_hot (switch_leak)
     - 0.0078 LSB8
     - 0.0085 LSB8
     - 0.025 LSB8
   * - Array gain at fast_hot (row array_gain)
     - -0.031 %
     - -0.008 %
     - +-0.2 %
   * - Switch area
     - 114 um2
     - 86 um2
     -

With the resized switch and the grown termination, ``signoff run signoff/sample_switch.toml`` and ``signoff run signoff/dac_array.toml`` ended SIGNOFF PASS, ``signoff sim signoff/asar8.toml convert --corner tt`` gave 171, 255, 197, 119, 45 and 0 (row convert met, 171 as before), and ``signoff sim signoff/asar8.toml switch_ron dac_settle --corner slow_cold`` met track and dac_settle (86 ns against 200 ns).

The array term's own spread is untouched, since C_p is still mostly the preamp pair's gate. What remains is 0.106 % from the array and 0.065 % from the pedestal.

Conclusion
----------

The resized switch narrows the spread by 0.025 %, about 0.26 LSB10 at full scale, and takes the tracking error at slow_cold from 0.033 to 0.061 LSB8, that is from 0.13 to 0.24 LSB10, which asar10 pays on every input that moves between conversions. It would also change the switch's outline inside the assembled macro. The gain error that remains is mostly the array term, C_p against C_u, which the switch cannot reach. The design therefore keeps the switch of two fingers of 6/0.35 and 1.5/0.5 and the termination of 1.05 um, and the 10-bit budget takes the measured spread of 0.195 %, centred, as it stands.
