asar8 and asar10 datasheet
==========================

asar8 is an 8-bit successive-approximation ADC hard macro for SKY130 (sky130A, sky130_fd_pr and
sky130_fd_sc_hd). It converts a single-ended input from 0 to VREF at 200 kS/s from a 2 MHz clock,
ten clock cycles a conversion. The transfer truncates, so the code is floor(VIN / LSB) with
LSB = VREF / 256, which is 3.125 mV at the nominal VREF of 800 mV. It draws 31.3 uW while converting
at the typical corner, and 2.67 uA in power-down at the fast corner, 1.98 V and 125 C.

Inside the macro, a CMOS transmission gate samples VIN onto the top plate of a binary-weighted
capacitor array (DAC2). A second, identical array (DAC1) holds its top plate at VREF/2 during the
conversion, and a PMOS-input preamp with a dynamic latch compares the two top plates. A bias mirror
takes its current from the IBIAS pin. The control logic is a shift register, a 3-bit counter and a
sample flag decoded into the plate drives, with an 8-bit output register: 19 flip-flops and 101
logic cells of sky130_fd_sc_hd, placed and routed with the kit's OpenROAD flow. The macro is
359.9 x 209.1 um (0.0753 mm2), with its pins on met2 and met5 at its bottom and top edges.

asar10, its 10-bit variant with a resolution pin, converts 10 bits in 12 cycles or 8 in 10 on the
same leaves with one more on Y. Its own section, near the end, gives what differs; everything else
below is asar8's.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Name
     - Direction
     - Domain
     - Description
   * - VDD
     - supply
     - VDD
     - 1.62 to 1.98 V. Supplies the comparator, the bias, the logic and the gate drivers of the
       arrays and the sampling switch.
   * - VSS
     - supply
     - VSS
     - Ground of every block.
   * - VREF
     - input
     - VREF
     - Reference, 0.8 V. Drives the plates of both arrays and the n-wells of the PMOS switches that
       conduct at VREF. It draws current only while plates switch.
   * - VIN
     - input
     - VREF
     - Analog input, 0 to VREF. The sampling switch connects it to DAC2 (about 23 pF) while the
       converter tracks.
   * - IBIAS
     - input
     - VDD
     - Bias current, 4 uA sunk from the pin by your own current sink to VSS. The pin sits between
       0.50 and 1.17 V over the corners. It is opened in power-down.
   * - CLK
     - input
     - VDD
     - Conversion clock, 2 MHz, 50 % duty.
   * - PD
     - input
     - VDD
     - Power-down, active high. It is asserted asynchronously and must be released synchronously
       to CLK. Hold it high while VDD ramps up.
   * - DATA7..DATA0
     - output
     - VDD
     - Code, MSB in DATA7. It changes as EOC rises and holds for a whole conversion. It reads 0 in
       power-down.
   * - EOC
     - output
     - VDD
     - High for one cycle after a new code loads. Read DATA at its falling edge. It is low in
       power-down.

The LEF abstract (``build/lef/asar8.lef``, written by ``make lef`` from the layout with Magic's
``lef write``) places the pins as below, in um from the macro's lower left corner. Every pin meets
the edge that it names. VSS, VDD and VREF are the ends of three met5 straps that run along the
bottom edge, with a pin at each end, so you can feed them from either side. Their pins span the
heights given. The other pins are met2 stubs 0.3 um wide, at the x position given. The antenna
areas are those that Magic writes into the LEF for each pin's net (gate area for inputs, diffusion
area for outputs and the analog pins). Everything else of the macro, up to met5, is an obstruction.

.. list-table::
   :header-rows: 1
   :widths: 12 8 40 40

   * - Pin
     - Layer
     - Place
     - Antenna area in the LEF
   * - VSS
     - met5
     - left and right edges, y 9.6 to 11.6
     -
   * - VDD
     - met5
     - left and right edges, y 6.0 to 8.0
     -
   * - VREF
     - met5
     - left and right edges, y 0.4 to 4.4
     - diffusion 58.3 um2
   * - VIN
     - met2
     - top edge, x 156.52 to 156.82
     - diffusion 6.0 um2
   * - IBIAS
     - met2
     - bottom edge, x 147.45 to 147.75
     - diffusion 0.80 um2
   * - CLK
     - met2
     - bottom edge, x 158.74 to 159.04
     - gate 0.426 um2
   * - PD
     - met2
     - bottom edge, x 165.18 to 165.48
     - gate 0.437 um2
   * - DATA0, DATA5, DATA1, DATA3, DATA4, DATA6, DATA7, DATA2
     - met2
     - bottom edge, x from 163.34, 166.10, 167.02, 171.62, 173.46, 174.38, 181.74 and 182.66, each
       0.3 wide
     - gate 0.126 um2, diffusion 0.429 um2 each
   * - EOC
     - met2
     - bottom edge, x 190.94 to 191.24
     - diffusion 0.429 um2

Operating conditions
--------------------

The converter benches run under the conditions below. They drive VREF, VIN, CLK and PD through
real source resistances, and sink IBIAS with an nfet_01v8 mirror.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Condition
   * - VDD
     - 1.62 to 1.98 V, 1.8 V typical
   * - Temperature
     - -40 to 125 C
   * - VREF
     - 0.8 V through 20 Ohm
   * - VIN
     - 0 to VREF through 1 kOhm
   * - IBIAS
     - 4 uA
   * - CLK and PD
     - 0 to VDD through 50 Ohm, 1 ns edges, CLK at 2 MHz with 50 % duty
   * - DATA and EOC load
     - one sky130_fd_sc_hd__inv_1 on each output

The characteristics are given at three corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast_hot
     - ff
     - 1.98 V
     - 125 C
     - low

Operation
---------

Conversion
~~~~~~~~~~

A conversion takes ten CLK cycles. For the first two the sampling switch is closed and DAC2 tracks
VIN. The rising CLK edge that ends the second cycle opens the switch and samples VIN, two cycles after
EOC rises. Eight trial cycles follow, one for each bit from DATA7 down. The comparator decides in the
low half of each trial cycle and the logic takes the decision at the next rising edge. On the last
rising edge the code loads into the output register and EOC rises, which also starts the next
tracking phase. A code therefore appears on DATA eight cycles after the edge that sampled it, and
stays there for ten cycles.

VIN must have settled by the sampling edge. The converter tracks for 1 us at 2 MHz, and with a
1 kOhm source the tracking error after 1 us is 0.033 LSB at slow_cold. Keep VIN between 0 and
VREF. Below the first threshold (3.125 mV) the code is 0 and above the last (796.875 mV) it is 255.

Power-down and wake
~~~~~~~~~~~~~~~~~~~

While PD is high, the bias mirror is off with the IBIAS pin opened, the latch is idle and every
flip-flop is held in reset, so DATA reads 0 and EOC is low. CLK can keep running. The flip-flops
have no synchronizer on PD, so you must release PD synchronously to CLK, ahead of a rising edge.
Every bench releases it at a falling CLK edge, 250 ns (half a cycle) ahead of the next rising edge.
No shorter setup was simulated.

The flip-flops have no power-on reset. Hold PD high while VDD ramps up. After a power-up with PD
low, the first code that EOC flags is undefined, and the codes after it are valid.

After release the first pass tracks VIN for seven cycles, so the first valid code arrives with the
15th rising CLK edge counted from the release, and EOC never flags the reset code. The wake bench
gives 15 cycles at every corner, after 100 us of power-down with DAC1's top plate started at 20 mV.
From then on a code arrives every ten cycles.

.. figure:: timing.png

   Wake and the first two conversions (537.790 mV and 799.560 mV), from the record of
   ``signoff sim signoff/asar8.toml convert --corner tt -j 1`` (``make datasheet-plots``), extracted,
   logic as RTL in d_cosim. The counts and the PD setup are read from the record by
   ``scripts/plot_datasheet.py``.

The figure below shows one conversion inside the macro. Z is the top plate of DAC2 and Y that of
DAC1. Y stays at ground while the converter tracks and rests at VREF/2 from the sampling edge on,
while the binary search moves Z towards it. The latch fires in the low half of CLK in each trial
cycle. Its clock passes through four kit delay cells, so that ``comp`` holds past the rising edge
that captures it. The input of 537.790 mV
lies 0.29 mV above the threshold of code 172. At the bit 2 decision Z - Y is -0.22 mV, below the
comparator's systematic offset at tt (+0.28 mV), so that decision goes low and gives 171, within
the row's one code.

.. figure:: conversion.png

   One conversion of 537.790 mV from the same run. Each label gives the decision taken at the
   rising CLK edge that ends its trial.

Electrical characteristics
--------------------------

Min and max are the lowest and highest figure over tt, slow_cold and fast_hot, and typ is the figure
at tt. A figure that was run at one corner alone stands in the column for that corner's side of the
range, and the other cells are left blank. Each figure names its bench and its run:

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Run
     - Command
   * - sign-off
     - ``signoff run signoff/asar8.toml`` of the revision in the README's results table, which
       ended SIGNOFF PASS
   * - leaf sign-off
     - ``signoff run signoff/CELL.toml`` for each drawn leaf (see Layout), each SIGNOFF PASS at this
       revision
   * - macro sign-off
     - ``signoff run signoff/macro.toml`` on the assembled macro (see Layout), SIGNOFF PASS at this
       revision
   * - crossings
     - ``make crossings`` at this revision, whose figures at the signoff corners are in
       ``doc/crossings.rst``
   * - analysis
     - ``signoff sim analysis/asar8.toml decision --corner NAME -j 1`` at this revision, run for this
       datasheet
   * - block
     - ``signoff sim signoff/asar8.toml BENCH --corner NAME -j 1`` at this revision, run for this
       datasheet

Every transistor figure comes from one view, labelled "extracted". Each analog leaf (the comparator
core, both arrays, the sampling switch and its dummy, the bias) is simulated as Magic extracts it
from its layout, and every kit cell (the latch delay cells, DAC1's sample inverter, the logic's
cells, the benches' interface cells) as Magic extracts it from the kit's layout, both with
capacitance only. The wiring between blocks enters as the assembled macro's extracted load on each
net (``benches/wires.inc``, from ``make wiring``), on the converter top of ``spice/asar8.spice``. A
block bench takes its block and the blocks that load it in the same view. "Logic as kit cells" marks
the run, hold and sleep benches, which take the routed logic as kit cells without its wire parasitics.
The convert and wake benches run the logic as RTL in d_cosim. "Extracted macro" marks the macro's
own bench (``signoff run signoff/macro.toml``), which runs the whole assembled macro as Magic
extracts it, the logic's cells and routing and every wire between the blocks included.

.. list-table::
   :header-rows: 1
   :widths: 26 7 9 9 7 10 32

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Bench, run and view
   * - Code error on the six held inputs (537.790, 799.560, 617.310, 374.780, 143.500, 1.120 mV)
     - 1
     - 1
     - 1
     - codes
     - at most 1
     - convert, sign-off, extracted
   * - Code error on two conversions of 537.790 mV, whole macro at tt
     -
     - 1
     -
     - codes
     - at most 1
     - macro, macro sign-off, extracted macro
   * - Rising CLK edges from PD release to the first valid code
     - 15
     - 15
     - 15
     - cycles
     - at most 20
     - wake, sign-off, extracted
   * - Gain error, array and sampling pedestal together
     - -0.100
     - +0.010
     - +0.095
     - %
     - 0.2 (budget)
     - dac_weight and switch_leak, crossings, extracted
   * - Comparator offset, systematic
     - +0.108
     - +0.276
     - +0.489
     - mV
     - 1 (budget)
     - match with no mismatch, crossings, extracted
   * - Comparator offset, sigma of 30 fixed-seed samples
     - 3.70
     - 3.81
     - 3.88
     - mV
     - at most 4.7
     - match, sign-off, extracted
   * - Sampling pedestal, VIN from 0 to 0.8 V
     - -0.539
     - -0.401 to +0.188
     - +0.465
     - mV
     -
     - switch_leak, crossings, extracted
   * - Tracking error after 1 us, 1 kOhm source
     -
     -
     - 0.033
     - LSB
     - at most 0.1
     - switch_ron at slow_cold, sign-off, extracted
   * - Sampling capacitance on VIN
     - 20.1
     - 23.2
     - 26.6
     - pF
     -
     - dac_weight (256 C_u / g - C_p), block, extracted
   * - Comparator decision delay at 1 mV overdrive
     - 1.58
     - 2.48
     - 7.40
     - ns
     -
     - decision, analysis, extracted
   * - Power from VDD and VREF while converting
     -
     - 31.3
     -
     - uW
     - at most 120
     - run, sign-off, extracted, logic as kit cells
   * - Power from VREF while converting
     -
     - 3.99
     -
     - uW
     -
     - run, block, extracted, logic as kit cells
   * - VREF current after the plates settle
     -
     - 0.054
     -
     - nA
     - at most 10
     - dac_levels, sign-off, extracted
   * - Current from VDD and VREF in power-down, CLK running
     -
     -
     - 2.67
     - uA
     - at most 25
     - sleep at fast_hot, sign-off, extracted, logic as kit cells
   * - IBIAS pin voltage at 4 uA
     - 0.496
     - 0.813
     - 1.167
     - V
     -
     - core_headroom, block, extracted

The slow_cold figure of the IBIAS pin is the one that sets your sink's compliance: it must keep
sinking 4 uA with 0.5 V across it.

The array's termination is trimmed from the drawn array's own top-plate parasitic, 14.3 fF below
C_u - C_p, so that the gain error of array and pedestal is centred over the corners. At the four
crossings of the supply and temperature range the gain error lies between -0.045 and +0.087 % and
the systematic offset between +0.108 and +0.489 mV (``doc/crossings.rst``).

The dynamic and linearity figures come from the real-number model (``doc/model.rst``), which converts
records too long for a transistor run. Its parameters come from block runs at the same corner, in
the extracted view, and each mismatch row takes 8 fixed-seed samples. A model sample draws each
block anew. ngspice draws each device's mismatch in the order of its own deck, so the same seed
gives the block decks and the converter's decks different draws. The model's samples share the
kit's statistics but are not copies of the transistor converter's sample of the same number. At tt
and seed 1 the comparator block run gives an offset of -1.48 mV, where match gives -0.88 mV
(``signoff sim signoff/asar8.toml digitize --corner tt --samples 2 -j 1`` and the same for match,
first sample of each, run for this datasheet). The agree row therefore stays a nominal row, with no
mismatch at any corner.

The logic's figures come from the kit's OpenROAD flow and OpenSTA on the routed netlist with its
parasitics, at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, 100 C) Liberty corners with a
5 % derate (``doc/logic.rst``).

.. list-table::
   :header-rows: 1
   :widths: 40 22 16 22

   * - Parameter
     - Limit
     - Source
     - Value
   * - SNDR of a tone near fs/20 (10.0 kHz, -0.5 dBFS), slow_cold at -40 C and at 125 C
     - at least 44 dB
     - model, digitize
     - 49.11 dB worst of 16 runs
   * - SNDR of the same tone, tt
     - 47 dB (stretch)
     - model, digitize
     - 49.23 dB worst of 8 runs
   * - Largest DNL magnitude from a ramp, tt, slow_cold and fast_hot
     - at most 0.5 LSB
     - model, ramp
     - 0.099, 0.099, 0.133 LSB
   * - Largest code difference between the model and the transistors, six held inputs, every corner
     - at most 1 code
     - model and extracted, agree
     - 0 codes
   * - Flip-flops in the hardened netlist
     - at most 20
     - routed netlist, flow
     - 19
   * - Worst setup slack, slow and fast corners, 5 % derate
     - at least 0 ns
     - OpenSTA, flow
     - 43.793 ns (slow)
   * - Worst hold slack, slow and fast corners, 5 % derate
     - at least 0 ns
     - OpenSTA, flow
     - 0.234 ns (fast, CLK to the latch clock)
   * - Violations after detailed routing
     - 0
     - router, flow
     - 0
   * - Cycles where the routed netlist differs from the RTL on the logic bench
     - 0
     - routed netlist, gates
     - 0 of 5,797 half cycles
   * - Failed checks of the logic bench, and outputs unknown after reset
     - 0
     - RTL, logic
     - 0 of 55,352, and 0

The outputs change after the rising CLK edge at the macro's pin as below (``flow`` bench's OpenSTA
logs, routed netlist with its parasitics, 10 fF on each output). The first figure is the earliest
change at the fast corner, the second the latest at the slow corner:

.. list-table::
   :header-rows: 1

   * - Output
     - Earliest change
     - Latest settled
   * - DATA7..DATA0
     - 0.59 ns
     - 1.99 ns
   * - EOC
     - 0.83 ns
     - 3.80 ns

So DATA is stable from 1.99 ns after the edge that raises EOC for ten cycles, and EOC has settled
496 ns ahead of the next rising edge. A register that captures them at a rising edge of CLK holds
safely as long as its clock arrives no more than 0.59 ns, less its own hold time, after CLK at the
macro's pin.

The transfer and its DNL below are from one nominal ramp at tt, and the spectrum from one nominal
tone at tt (``make datasheet-plots``). The largest DNL of any ramp run is 0.133 LSB (fast_hot,
sample 5, code 237). The drawn array's mid-scale step lies within 0.004 LSB of the lower bits' sum
plus one at every corner, so no code stands out: the largest DNL of the 25 ramp runs falls on 25
different codes, code 128 among them once. In the nominal ramp codes 127 and 128 have a DNL of
+0.082 and -0.033 LSB, where the histogram resolves 1/61 LSB and the comparator's noise (0.145 mV
rms at tt) spreads each transition.

.. figure:: ramp.png

   Transfer, DNL and INL of a ramp of 16,384 samples from -20 mV to 820 mV, model at tt with no
   mismatch, parameters from extracted block runs.

.. figure:: spectrum.png

   Spectrum of a 10.0 kHz tone at -0.5 dBFS, 4,096 samples, model at tt with no mismatch,
   parameters from extracted block runs. An ideal 8-bit quantiser gives 49.5 dB on this tone.

The mismatch samples draw each cap_mim_m3_1 unit of both arrays from the kit's model in
``libs.tech/combined``, whose mismatch coefficient ``sw_mm_cmim`` is 0.47 %·um, so sigma(C)/C is
0.070 % for the 6.6 x 6.6 um unit. The other figure in the kit's files, a spread of 2.7 % on the
capacitance per area (``sw_cap_mim_ca``), moves every capacitor together and sets the sampling
capacitance, not the linearity. Taken as a mismatch of 2.8 %·um, as older model files of the kit
give it, each unit would scatter by 0.41 % and the width of code 128 by 0.066 LSB (sigma), which
keeps the DNL well inside 0.5 LSB. That figure is computed and was not simulated.

Power
-----

At tt the run bench gives 31.27 uW, 27.28 uW from VDD and 3.99 uW from VREF, averaged over two whole
conversions of 537.790 mV after the first code (sign-off, extracted, logic as kit cells). Most of it
is the static bias, which flows whether or not the converter switches.

.. list-table::
   :header-rows: 1
   :widths: 30 10 8 52

   * - Block
     - Power
     - Share
     - How the share was found
   * - Preamp tail
     - 13.75 uW
     - 44 %
     - Tail current of 7.64 uA at the operating point with both inputs at VREF/2 (core_headroom at
       tt, block run), times VDD.
   * - Bias diode
     - 7.20 uW
     - 23 %
     - The 4 uA sunk from IBIAS flows from VDD through the diode, times VDD. About 3.3 uW of it is
       spent in your sink, since the pin sits at 0.81 V.
   * - Logic
     - 4.56 uW
     - 15 %
     - A copy of the run bench at tt with a meter in the logic's supply, routed netlist as kit
       cells, extracted, run once for this datasheet.
   * - Array plates, from VREF
     - 3.99 uW
     - 13 %
     - The run bench's VREF power, which the plate drivers draw.
   * - Latch, latch clock delay cells, array and switch gate drivers
     - 1.77 uW
     - 6 %
     - The rest of the VDD power, not measured alone.

In power-down at fast_hot the sleep bench gives 2.67 uA from VDD and VREF with CLK running
(sign-off), of which the logic draws 2.29 uA (a copy of the sleep bench with the same meter, run once for
this datasheet). The other 0.38 uA is leakage of the other blocks, which were not metered one by
one. With only the core extracted, the logic drew 2.46 uW and 1.11 uA. The rise was not broken down
further.

Stability and start-up
----------------------

The macro contains no feedback amplifier and no self-biased block, so no stability or start-up
analysis applies. The bias is a plain mirror of the current that your sink draws from the IBIAS pin:
a PMOS diode whose gate sets the preamp tail, with no loop and a single operating point. The preamp's
cross-coupled load is 5/6 the width of its diode load, so it adds gain (11.4 to 13.5 over the corners
in core_headroom, block runs) without a second stable state. The latch regenerates by design and is
reset every cycle.

Layout
------

The macro is assembled by ``layout/asar8.py`` from the drawn leaves, the routed logic's GDS and
five kit cells (the four latch delay cells and DAC1's sample inverter), with every wire between them
drawn as an explicit track, and ``make`` writes it to ``build/gds/asar8.gds`` with its LEF in
``build/lef/asar8.lef``. ``signoff run signoff/macro.toml`` signs it off as one block: Magic and
KLayout DRC, netgen LVS of the whole layout against ``spice/asar8.spice`` with the leaves' and the
logic's netlists, extraction, the LEF check, two conversions at tt on the whole extracted macro and
Magic's antenna check.

.. figure:: asar8_layout.png

   The assembled macro, 359.9 x 209.1 um. DAC2 (left) and DAC1 (right) are mirror images about the
   macro's axis. The core sits on the axis between their top-plate ports, with the sampling switch on
   Z and its dummy on Y beside its inputs and the bias under the switch. The routed logic sits at the
   bottom of the gap under the latch delay row, its plate drives running in met3 under DAC2 to the
   driver row. The VSS, VDD and VREF straps run in met5 along the bottom edge.

Z and Y run in met4 from each array's port straight to the core's input track, about 29 um each, over
the switch and its dummy. From the macro's extraction (``make wiring``), the wiring between the
blocks adds 2.62 fF to Z and 2.61 fF to Y, and none of the nets that switch while the latch decides
(latch, the delay line, clk, comp, DATA and EOC) couples into Z or Y. The VREF path from a pin to an
array's MSB driver is 1.12 to 1.20 Ohm from the nearer pin and at most 3.75 Ohm from the far one,
counted from the drawn squares and vias with the kit's sheet and via resistances (``make layout``).

You get the macro as these views, each built or kept as the table says:

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - View
     - File
     - Made by
   * - layout
     - ``build/gds/asar8.gds``
     - ``make`` (``layout/asar8.py``)
   * - LEF abstract, with the pins' antenna areas
     - ``build/lef/asar8.lef``
     - ``make`` (Magic's ``lef write``, ``layout/lef.tcl``)
   * - netlist
     - ``spice/asar8.spice``, with the leaves' and the logic's netlists in ``spice/``
     - committed, the logic's and the array's typed out by ``make``
   * - extracted netlist
     - ``build/extracted/asar8.spice``
     - ``signoff extract signoff/macro.toml asar8``
   * - Verilog pin view, a black box
     - ``model/asar8.v``
     - committed
   * - real-number model
     - ``model/asar8_model.sv``
     - committed

Each analog leaf is drawn by a short gdstk script in ``layout/`` (``make layout`` writes
``build/gds/``) and signed off alone by its own configuration in ``signoff/``: Magic and KLayout
DRC, netgen LVS, extraction, and one row on the extracted leaf with its loads also extracted. The
converter's benches place the same extracted leaves.

.. list-table::
   :header-rows: 1
   :widths: 13 14 10 14 17 32

   * - Leaf
     - Size
     - Area
     - Placed
     - Configuration
     - Row and figure
   * - core
     - 25.6 x 62.5 um
     - 1,599.6 um2
     - once
     - ``signoff/core.toml``
     - match, offset sigma of 30 fixed-seed samples: 3.70, 3.81, 3.88 mV at slow_cold, tt,
       fast_hot (at most 4.7 mV)
   * - dac_array
     - 146.6 x 165.6 um
     - 24,277 um2
     - twice, DAC2 and DAC1
     - ``signoff/dac_array.toml``
     - array_gain, the array's gain error at fast_hot with the core and switch as load:
       -0.030 % (within +-0.2 %)
   * - sample_switch
     - 8.71 x 13.11 um
     - 114.1 um2
     - twice, on Z and as the dummy on Y
     - ``signoff/sample_switch.toml``
     - track, tracking error after 1 us from 1 kOhm at slow_cold: 0.033 LSB (at most 0.1 LSB)
   * - bias
     - 11.70 x 20.68 um
     - 241.8 um2
     - once
     - ``signoff/bias.toml``
     - tail_current, preamp tail from 4 uA at IBIAS: 7.64, 6.71, 8.43 uA at tt, slow_cold,
       fast_hot (6.4 to 9.6 uA)

The leaves cover about 50,600 um2 of the macro's 75,255 um2. The plots come from ``make plot``
(``scripts/plot_layout.py``).

.. figure:: core_layout.png

   The comparator core, 25.6 x 62.5 um: loads and cross pair at the bottom, the common-centroid
   input pair with its dummies, the tail, then the latch, inside a guard ring.
   ``signoff run signoff/core.toml`` signs it off.

.. figure:: dac_array_layout.png

   The capacitor array, 146.6 x 165.6 um: 16 x 16 units of cap_mim_m3_1 inside a ring of 68 dummies
   with both plates on vss. The full rows share their bottom plate by bit (7, 6, 7, 5, 7, 6, 7 from
   the bottom, mirrored above the middle), and the two middle rows split bits 4 to 0
   point-symmetrically with bit 0 and the termination at the centre. The top plate is a met4 mesh
   over the unit centres inside a fence on the bit 7 plate, and leaves at the right edge near its
   middle. The bit drivers, MSB on the left, and the reset switch sit along the bottom edge with the
   other ports. ``signoff run signoff/dac_array.toml`` signs it off.

.. figure:: sample_switch_layout.png

   The sampling switch, 8.71 x 13.11 um: the lvt PMOS (two fingers of 6/0.35) in its own n-well on
   VREF with its tap on the left, the NMOS (two fingers of 1.5/0.5) beside it, inside a substrate
   ring. Below the ring, a tap cell and the two kit inverters that drive the gates. VIN leaves at
   the left edge, the top plate at the right and the other ports at the bottom.
   ``signoff run signoff/sample_switch.toml`` signs it off.

.. figure:: bias_layout.png

   The bias mirror, 11.70 x 20.68 um: from the bottom, the NMOS row with the pin switch and the
   power-down inverter's NMOS, the PMOS row with the mirror gate's pull-up and the inverter's PMOS,
   and the diode of two 8/0.5 units between shorted dummies, each the size of a preamp tail unit.
   Every net joins a lane on the right, and a substrate ring surrounds the cell. The bias line leaves
   at the right edge, IBIAS, PD, VDD and VSS at the bottom. ``signoff run signoff/bias.toml`` signs
   it off.

.. figure:: logic_layout.png

   The control logic as routed by the kit's OpenROAD flow, 48 x 48 um (from ``make flow``'s
   6_final.gds).

asar10, the 10-bit variant
--------------------------

asar10 is the same converter with a 10-bit logic and one more drawn leaf. It converts 10 bits in
12 cycles (166.7 kS/s at 2 MHz) with LSB10 = VREF / 1024, 0.78125 mV at 800 mV, so the code is
floor(VIN / LSB10), or, with RES low, 8 bits in 10 cycles (200 kS/s) as asar8 does. It is built
and signed off as a converter on the extracted leaves (``spice/asar10.spice``,
``signoff run signoff/asar10.toml``), with asar8's extracted wiring between the blocks as loads. Its
assembled macro, with the lsb_array's own wiring, its outline and its LEF, is not built yet, so no
pin positions or area are given here.

Pins of asar10
~~~~~~~~~~~~~~

asar10 has every pin of asar8 with the same domain and use, except that the code has ten bits, and
one more input.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Name
     - Direction
     - Domain
     - Description
   * - RES
     - input
     - VDD
     - Resolution. High: 10 bits in 12 cycles. Low: 8 bits in 10 cycles. The logic reads it at the
       rising CLK edge that ends the sample phase, so a change takes effect at the next conversion
       and never during a search. Drive it like PD, from a register that changes after a falling
       CLK edge.
   * - DATA9..DATA0
     - output
     - VDD
     - Code, MSB in DATA9. In 8-bit mode the code stands left-aligned on DATA9..DATA2 with DATA1 and
       DATA0 low, so both modes read on one scale. It changes as EOC rises, holds for a whole
       conversion and reads 0 in power-down.

Timing of asar10
~~~~~~~~~~~~~~~~

The sample phase, the trial cycles of DAC2's eight bits and EOC keep asar8's timing. At 10 bits two
more trial cycles follow the eighth: the ninth trial drops the lsb_array's half plate on Y to ground
and the tenth its quarter plate, each decided at the next rising edge, and a decision of 1 puts the
plate back at VREF. In 8-bit mode both plates stay at VREF and the code loads after the eighth trial.

.. list-table::
   :header-rows: 1

   * - Figure
     - 10 bits, RES high
     - 8 bits, RES low
   * - Cycles a conversion
     - 12
     - 10
   * - Sample rate at 2 MHz
     - 166.7 kS/s
     - 200 kS/s
   * - Cycles of tracking
     - 2
     - 2
   * - Rising CLK edge after PD release that brings the first valid code
     - 17th
     - 15th
   * - Hold on Z from the sampling edge to the last decision
     - 4.75 us
     - 3.75 us

The wake bench gives 17 cycles at every corner at 10 bits (wake10, sign-off). The 15 edges in 8-bit
mode come from the logic bench (RTL), not from a transistor run.

Characteristics of asar10
~~~~~~~~~~~~~~~~~~~~~~~~~

Each figure is from ``signoff run signoff/asar10.toml`` of the revision in the README's results
table for asar10, which ended SIGNOFF PASS, in the views of asar8's table, except the ramp's
figures at slow_cold and fast_hot (``signoff sim signoff/asar10.toml ramp10 --corner
slow_cold,fast_hot`` of the same revision) and the lsb_array's steps (``signoff run
signoff/lsb_array.toml``). LSB means LSB10 unless it says LSB8.

.. list-table::
   :header-rows: 1
   :widths: 30 8 9 8 7 10 28

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Bench and view
   * - Code error on the six held inputs at 10 bits (688, 1023, 790, 479, 183, 1)
     - 0
     - 1
     - 1
     - codes
     - at most 1
     - convert10, extracted
   * - Code error on the six held inputs in 8-bit mode, tt
     -
     - 1
     -
     - codes
     - at most 1
     - convert8_mode, extracted
   * - Rising CLK edges from PD release to the first valid 10-bit code
     - 17
     - 17
     - 17
     - cycles
     - at most 24
     - wake10, extracted
   * - Power from VDD and VREF, one 10-bit conversion after the first code
     -
     - 32.99
     -
     - uW
     - at most 120
     - run10, extracted, logic as kit cells
   * - Power from VREF, the same
     -
     - 3.37
     -
     - uW
     -
     - run10, extracted, logic as kit cells
   * - Current in power-down, CLK running, fast_hot
     -
     -
     - 3.21
     - uA
     - at most 25
     - sleep10, extracted, logic as kit cells
   * - SNDR of a tone of 8.34 kHz at -0.5 dBFS, slow_cold at -40 and 125 C, 8 samples each
     - 58.63
     -
     - 60.31
     - dB
     - at least 56
     - digitize10, model
   * - SNDR of the same tone, tt, 8 samples
     - 59.64
     -
     - 60.01
     - dB
     - 58.9 (stretch)
     - digitize10, model
   * - Largest DNL magnitude, ramp of 32,768 samples, 8 samples at each corner
     - 0.246
     -
     - 0.379
     - LSB
     - at most 0.5
     - ramp10, model
   * - Largest INL magnitude, the same ramps
     - 0.256
     -
     - 0.418
     - LSB
     - at most 1
     - ramp10, model
   * - Largest code difference, model against transistors, six held inputs
     - 0
     - 0
     - 1
     - codes
     - at most 1
     - agree10, model and extracted
   * - Half and quarter steps of Y, as a fraction of the DAC2 unit step
     - 0.4948, 0.2440
     - 0.5002, 0.2503
     - 0.5055, 0.2567
     -
     - within 0.015 of 1/2 and 1/4
     - lsb_weight, leaf sign-off, extracted

Min and max of the SNDR, DNL and INL rows are the lowest and highest of the samples; typ is left
blank where a row has no nominal run. The gain spread of array and pedestal, which asar10 shares with
asar8, is +0.010, -0.100 and +0.095 % at tt, slow_cold and fast_hot, about 1 LSB10 either way at full
scale. Together with the comparator's offset and Y's rest level it moves the thresholds near the
six held inputs by -0.31 to +0.79 mV, so that at tt and slow_cold the three largest inputs read one
code low; the README's margins for asar10 list each input against its code window.

An ideal 10-bit quantiser gives 61.5 dB on the tone of these rows. The model's SNDR of 58.6 to
60.3 dB is set by quantisation and the comparator's noise estimate (0.119 to 0.172 mV rms, 0.15 to
0.22 LSB), which the model adds to every decision; ngspice's transient is noiseless, so no
transistor run shows it. The same noise spreads each code's edges in the ramp, where a histogram of
about 30 samples a code resolves 1/30 LSB: with the noise set to 0 the nominal model ramps give a
largest DNL of 0.082, 0.115 and 0.083 LSB and a largest INL of 0.17, 0.22 and 0.22 LSB at tt,
slow_cold and fast_hot (run once by hand on the parameter files of the agree10 block runs). The
six held inputs on the transistors, against the line through 1.120 and 799.560 mV, lie within 0.12,
0.12 and 0.16 LSB of it.

The kit's capacitor mismatch (0.47 %·um) is drawn in the model's samples. At the 2.8 %·um of the
kit's older model files each unit would scatter by 0.41 % and the MSB carry step by 0.26 LSB10
(sigma), about half the DNL limit; that figure is computed and was not simulated.

.. figure:: ramp10.png

   Transfer, DNL and INL of a ramp of 32,768 samples from -20 mV to 820 mV at 10 bits, asar10's
   model at tt with no mismatch, parameters from extracted block runs (``make datasheet-plots``).

.. figure:: spectrum10.png

   Spectrum of a tone of 205 cycles in 4,096 samples (8.34 kHz at 166.7 kS/s), -0.5 dBFS, asar10's
   model at tt with no mismatch, parameters from extracted block runs (``make datasheet-plots``).

The lsb_array
~~~~~~~~~~~~~

.. figure:: lsb_array_layout.png

   The lsb_array, 28.10 x 25.87 um (727 um2): from the left, the trim (4.62 um), the half plate
   (4.62 um) and the quarter plate (3.21 um) of cap_mim_m3_1, each with the array unit's mesh and
   skirts scaled to its side, and below each its driver, a minimum lvt PMOS to VREF and a minimum
   NMOS to ground driven by kit cells. The top plate leaves in met4 at the right edge.
   ``signoff run signoff/lsb_array.toml`` signs it off with DAC1, the core and the dummy switch on Y.

Y's rest level is DAC1's MSB share of VREF over the whole capacitance on Y. The lsb_array adds its
plates at VREF and its trim, which steps from ground to VREF as sampling ends. The trim is drawn as
the half plate, 25 fF short of the leaf's own 72.8 fF on Y at tt, so that Y rests 0.14 LSB8
(0.44 mV) lower than DAC1 alone would put it; that takes out most of the fixed error of the core's
offset and the pedestal. Every capacitor on Y is MIM, so the trim tracks the arrays over the corners.

What is not verified
--------------------

- The whole extracted macro runs in one bench only: two conversions of 537.790 mV at tt. Every
  other transistor figure comes from the converter's benches, which keep the top level as a
  schematic with the macro's extracted wiring as fixed loads on each net between the blocks, and
  the logic without its routing parasitics (RTL in d_cosim in convert and wake, routed kit cells in
  run, hold and sleep).
- Extraction gives capacitance only. No wire resistance is extracted anywhere. The resistance of the
  VREF path to the plate drivers is counted from the drawn squares and vias, not simulated.
- Antennas are checked by Magic's antenna check on the assembled macro alone, which the sign-off's
  own checks leave out. No block is checked against the density rules, and no fill is drawn.
- The routed logic's routing parasitics enter OpenSTA's figures and the macro's own bench, not the
  converter's benches. The kit's OpenROAD flow's own DRC and LVS are not run. The logic passes
  Magic's and KLayout's DRC and netgen's LVS as part of the assembled macro.
- No IR drop or current density of the supply straps is analysed. The currents are small (about
  15 uA from VDD and 5 uA from VREF at tt while converting), and the straps are 2 um (VSS, VDD) and
  4 um (VREF) of met5.
- ngspice has no periodic noise analysis and its devices are silent in a transient, so every
  transistor figure above is noiseless, and the comparator's noise in the model is an estimate from
  ``.noise``.
- The comparator offset sigma rests on 30 fixed-seed samples at each corner.
- The figures at the crossings of the supply and temperature range (fast and hot at 1.62 V, slow
  and hot, passives against transistors) are block benches and convert alone, in
  ``doc/crossings.rst``.
- Systematic gradients across the array are not simulated, since the kit's models carry none. This
  is why the bit groups are laid out as rows symmetric about the array's centre.
- asar10 is judged as a converter on the extracted leaves with asar8's wiring between the blocks as
  loads. Its assembled macro is not built, so the lsb_array's wiring to Y and to the logic, the
  routed 10-bit logic's parasitics in the converter and an LVS of the whole asar10 are not yet
  checked. The 8-bit mode runs on transistors at tt alone (convert8_mode); its wake of 15 edges comes
  from the logic bench.
