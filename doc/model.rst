Real-number model
=================

The model (``model/asar8_model.sv``) is the converter in SystemVerilog real numbers around the very
control logic of the macro, ``rtl/sar_logic.sv``. It converts records that are too long for a
transistor run: a 4,096-sample tone for SNDR and a 16,384-sample ramp for DNL. Its parameters come
from block simulations of the same corner and mismatch sample, which the model bench runs first, so
no figure is carried from one run to another.

Equations
---------

With LSB = VREF / 256, B2 the bottom-plate code that the logic drives (``ref_on``) and s = 8'h80 the
code that DAC2 samples with, the top plates are

.. code-block:: text

   Z = VIN + pedestal(VIN) + sum over i of w_i (B2_i - s_i) LSB      once the switch opens
   Z = VIN                                                           while it tracks
   Y = y LSB                                                         once reset_ref is released

and the latch decides, at each rising edge of the latch clock,

.. code-block:: text

   comp = (Z - Y - offset + n > 0),   n a seeded Gaussian draw of sigma noise
   t_d  = t_1mV + tau ln(1 mV / |Z - Y - offset + n|)

``comp`` takes the decision t_d after the latch fires and returns high 1 ns after the rising CLK edge,
as the latch's reset does. A decision that would take longer than the time left to the capturing
edge is drawn at random from the same seeded stream and counted. The stimulus bench
(``model/model_tb.sv``) releases PD half a cycle ahead of a rising edge, as the transistor benches do,
moves VIN to the next value of its input file as each sample is held, and writes each code as EOC
falls.

Parameters
----------

``meas/blocks.py`` runs three ngspice decks in ``benches/blocks/`` on the cells that sign-off gives the
bench (every leaf and kit cell as Magic extracts it from its layout) and writes
``model_parameters.txt`` in the run folder.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Parameter
     - Meaning
     - Block run
   * - ``weight7_lsb`` to ``weight0_lsb``
     - w_i, the step of Z - Y for bit i
     - ``arrays``: both arrays, the switch and its dummy wired as in the converter top, loaded by the
       core. Bits 4 to 0 are direct steps just above Y; bits 7 to 5 are the carry steps 8'h80 to
       8'h7F, 8'hC0 to 8'hBF and 8'hA0 to 8'h9F, each taken within 1 LSB of Y.
   * - ``y_lsb``
     - Y during a conversion
     - ``arrays``, with Z close to Y
   * - ``pedestal_0v0_mv`` to ``pedestal_0v8_mv``
     - pedestal(VIN) at VIN = 0 to 0.8 V in 0.1 V steps, linear between them
     - ``arrays``: Z - Y at a code that brings Z within 1 LSB of Y, less what VIN, the weights and Y
       give. It holds the switch's charge injection, the kick of DAC1's MSB step through the core and
       what the top plate's non-linear load leaves.
   * - ``offset_mv``
     - trip point of the comparator
     - ``comparator``: 20-step bisection with the inputs on array-sized capacitors
   * - ``delay_1mv_ns``, ``tau_ns``
     - t_1mV and tau
     - ``comparator``: delay from the latch clock at the core to ``comp`` at 1 mV, 100 uV and 10 uV
       of overdrive; tau from the decade below 100 uV
   * - ``noise_mv``
     - sigma of n, an estimate
     - ``noise``: ``.noise`` of the preamp output from 100 Hz to 10 GHz with the latch idle, referred
       to the input by the gain at 100 Hz

The noise is an estimate, because ngspice has no periodic noise analysis. It leaves out the latch's
own noise during regeneration, which the preamp's gain of 11 to 14 divides.

The parameters of the nominal runs (``agree`` bench, no mismatch) are:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - w_7, w_6, w_5 (LSB)
     - 128.025, 64.004, 32.002
     - 128.064, 64.025, 32.013
     - 127.979, 63.980, 31.990
   * - w_4 to w_0 (LSB)
     - 15.999, 8.011, 4.005, 2.001, 1.000
     - 16.003, 8.013, 4.006, 2.002, 1.000
     - 15.995, 8.008, 4.003, 2.000, 0.999
   * - y (LSB)
     - 128.237
     - 128.277
     - 128.077
   * - pedestal, 0 to 0.8 V (mV)
     - +0.16 to +0.60
     - -0.05 to +0.66
     - +0.11 to +0.37
   * - offset (mV)
     - +0.273
     - +0.108
     - +0.480
   * - t_1mV, tau (ns)
     - 2.48, 0.16
     - 7.40, 1.53
     - 1.58, 0.11
   * - noise (mV rms)
     - 0.145
     - 0.119
     - 0.172

The weights are taken where the decisions are taken. The width of code 128 is the carry step from
8'h80 to 8'h7F, which the ``arrays`` deck measures with Z within 1 LSB of Y. The ``dac_weight`` bench
measures the MSB alone by swinging Z from VREF/2 to ground, where the top plate's junction
capacitance is larger. Its MSB figure (128.07 LSB at tt, 128.25 at slow_cold, 127.92 at fast_hot)
is therefore not the mid-scale step of the converter. That step (``midscale_step_lsb`` of the
``arrays`` run) lies +0.0028, +0.0028 and +0.0032 LSB from the lower bits' sum plus one at tt,
slow_cold and fast_hot. On the first drawn array it lay 0.11, 0.09 and 0.12 LSB below, until every
bit's units were given the same share of coupling (``doc/failures/array_midscale_step.rst``). A check of the model's Z - Y against
the transistor arrays at 30 input and code points that the parameters were not taken from agreed
within 0.023 LSB at tt, 0.022 LSB at slow_cold and 0.013 LSB at fast_hot. That check was run once
outside CI with a copy of the ``arrays`` deck on the schematic arrays, which is not kept, and was not
repeated on the drawn ones.

Capacitor mismatch
------------------

Under a mismatch sample, every cap_mim_m3_1 unit of both arrays gets its own draw from the kit's
models (``libs.tech/combined``): sigma(C)/C = ``sw_mm_cmim`` / sqrt(W L), with ``sw_mm_cmim`` =
0.47 %·um, which is 0.070 % for the 6.6 um unit. Over six samples at tt, with the schematic arrays,
the carry step of the MSB scattered by 0.009 LSB. The kit's files also hold a spread of 2.7 % on the capacitance per area
(``sw_cap_mim_ca``), which moves every capacitor together, so it changes the sampling capacitance and
not the linearity. Read as a mismatch of 2.8 %·um, as in the kit's older model files, it would give
each unit 0.41 % and the MSB carry step a sigma of sqrt(255) x 0.41 % = 0.066 LSB, seven sigma inside
the ramp row's 0.5 LSB. That figure is computed here and was not simulated.

Mismatch samples
----------------

A mismatch sample of the model is not a copy of the transistor converter's sample of the same
number. ngspice draws each device's mismatch in the order in which its own deck lists the devices, so
one seed gives the block decks and the converter's decks different draws. At tt and seed 1, for
example, the comparator block run gives an offset of -1.48 mV where the match bench gives
-0.88 mV (the first sample of ``signoff sim signoff/asar8.toml digitize --corner tt --samples 2`` and of
``signoff sim signoff/asar8.toml match --corner tt --samples 2``). Each model sample therefore draws every block
anew. Its samples share the kit's statistics, which is what the ramp and digitize rows judge, but
they say nothing of the transistor converter under the same seed. The agree row compares the model
with the transistors at no mismatch for that reason.

Results
-------

Each figure below is from ``signoff run signoff/asar8.toml`` of this revision, the model with
parameters from block runs of the extracted leaves. Mismatch rows take 8 fixed-seed samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - digitize
     - SNDR, tone of 205 cycles in 4,096 samples (10.0 kHz), -0.5 dBFS
     - at least 44 dB
     -
     - 49.11 dB (worst of -40 and 125 C)
     -
   * - digitize_stretch
     - the same
     - 47 dB (stretch)
     - 49.23 dB
     -
     -
   * - ramp
     - largest DNL magnitude, 16,384 samples from -20 mV to 820 mV
     - at most 0.5 LSB
     - 0.099 LSB
     - 0.099 LSB
     - 0.133 LSB
   * - ramp_typical
     - the same, no mismatch
     - at most 0.5 LSB
     - 0.099 LSB
     -
     -
   * - agree
     - model against transistor codes on the six held inputs
     - at most 1 code
     - 0
     - 0
     - 0

An ideal 8-bit quantiser gives 49.5 dB on the same -0.5 dBFS tone, so the model's SNDR of 49.1 to
49.5 dB at slow_cold is set by quantisation, with the comparator noise and the pedestal's change
over VIN taking less than 0.4 dB. The ramp's DNL resolution is 1/61 LSB (61 samples a code). The
worst DNL of the 25 ramp runs falls on 25 different codes, code 128 once: with the mid-scale step
matched, no code stands out, and the figures are the comparator's noise and the capacitor mismatch
on the histogram.

The model and the transistors give the same six codes at every corner: 171, 255, 197, 119, 45 and 0.
The input of 537.790 mV lies 0.29 mV above the threshold of code 172, about the comparator's
systematic offset, and the model follows the transistors on the low side of it at every corner.

At 10 bits
----------

The same model converts for asar10 with ``model_tb.WIDTH`` at 10 and the RES input of the stimulus
bench (``+res=1`` or ``+res=0``). With LSB8 = VREF / 256, the eight trials of DAC2 are those above.
The lsb_array's two plates add to Y:

.. code-block:: text

   Y = y LSB8 - (1 - P_1) w_h LSB8 - (1 - P_0) w_q LSB8      once reset_ref is released

where P_1 and P_0 are the half and quarter plates' drives (``ref_on[1]`` and ``ref_on[0]``, 1 at
VREF), which rest at 1. The ninth trial drops P_1 and the tenth P_0, so that Y falls by w_h and
then w_q LSB8, the sign that finding E1 of the design review set. The bench writes the 10-bit code,
or in 8-bit mode the left-aligned code read as 8 bits.

``meas/blocks.py --width 10`` runs the ``arrays`` deck with the lsb_array on Y, its plates at VREF
and its trim stepped as in the converter, so that y and the pedestal include the leaf's load and its
trim, and ``benches/lsb_weight.sp`` on the extracted lsb_array with DAC1, the core and the dummy
switch on Y, which gives w_h and w_q (``lsb1_weight_lsb`` and ``lsb0_weight_lsb``) in LSB8. Y is
taken from the arrays deck, where Z sits within an LSB of Y as in a conversion, and not from the
lsb_weight deck, whose Y came out 0.26 LSB8 lower and took agree10 a code apart at first.

The parameters of the nominal agree10 runs, beside asar8's above:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - y (LSB8)
     - 128.101
     - 128.139
     - 127.943
   * - w_h, w_q (LSB8)
     - 0.5002, 0.2503
     - 0.5055, 0.2567
     - 0.4948, 0.2440
   * - pedestal, 0 to 0.8 V (mV)
     - +0.17 to +0.60
     - -0.04 to +0.66
     - +0.11 to +0.38
   * - mid-scale step against the lower bits' sum plus one (LSB8)
     - +0.0033
     - +0.0029
     - +0.0023

Y rests 0.134 to 0.138 LSB8 lower than in asar8 at the three corners, which is the trim drawn 25 fF short of the
leaf's load (``doc/failures/y_rest_trim.rst``). The weights, the offset, the delay and the noise are
asar8's to within 0.002 LSB8.

Each figure below is from ``signoff run signoff/asar10.toml`` of this revision, except ramp10 and
ramp10_inl at slow_cold and fast_hot, from ``signoff sim signoff/asar10.toml ramp10 --corner
slow_cold,fast_hot`` of the same revision. The tone has 205 cycles in 4,096 samples, 8.34 kHz at
166.7 kS/s, and the ramp 32,768 samples from -20 to 820 mV, about 30 a code. Mismatch rows take 8
fixed-seed samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - digitize10
     - SNDR at -0.5 dBFS
     - at least 56 dB
     -
     - 58.63 dB (125 C), 60.03 dB (-40 C)
     -
   * - digitize10_stretch
     - the same
     - 58.9 dB (stretch)
     - 59.64 dB
     -
     -
   * - ramp10
     - largest DNL magnitude
     - at most 0.5 LSB10
     - 0.344 LSB10
     - 0.312 LSB10
     - 0.379 LSB10
   * - ramp10_inl
     - largest INL magnitude
     - at most 1 LSB10
     - 0.373 LSB10
     - 0.404 LSB10
     - 0.418 LSB10
   * - agree10
     - model against transistor codes on the six held inputs
     - at most 1 code
     - 0
     - 1
     - 0

An ideal 10-bit quantiser gives 61.5 dB on the tone. The loss of 1.2 to 2.9 dB against it is the
comparator's noise, 0.15 to 0.22 LSB10 rms, which the model adds to each decision, and it is largest
at 125 C. The same noise dominates the ramp figures: with ``noise_mv`` set to 0 in the parameter
files of the nominal agree10 runs, the model's ramp gives a largest DNL of 0.082, 0.115 and 0.083
LSB10 and a largest INL of 0.17, 0.22 and 0.22 LSB10 at tt, slow_cold and fast_hot (compiled by
``signoff sim signoff/asar10.toml ramp10`` and run once by hand with ``vvp``, not part of any row). The
INL without noise is the pedestal's bend over VIN, +0.60 mV near 0.1 V against +0.16 mV at 0.8 V at tt.

At slow_cold the model gives 184 for 143.500 mV where the transistors give 183. The input lies
0.53 mV above the threshold of 183 and 0.25 mV below that of 184. The transistors' threshold there
has moved by -0.21 mV (README, margins of asar10), so the model's has moved by at least 0.04 mV
more; the cause was not isolated. The other 17 codes agree, and the row allows one code.
