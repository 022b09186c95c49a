# asar8 and asar10

asar8 is an 8-bit, 200 kS/s successive-approximation ADC hard macro for a general-purpose microcontroller on SKY130 (sky130A, sky130_fd_pr and sky130_fd_sc_hd). It runs from a 2 MHz clock, takes ten clock cycles a conversion and truncates, so the code is floor(VIN / 3.125 mV) for VREF = 800 mV. It holds its codes from 1.62 to 1.98 V and from -40 to 125 C.

The converter is dual-DAC single-ended. DAC2 samples VIN on its top plate Z through a CMOS transmission gate, with its MSB plate at VREF. DAC1 is held at ground while sampling and then moves its MSB plate to VREF, so its top plate Y rests at VREF/2. A PMOS-input preamp with a dynamic latch compares Z and Y. Both arrays are the same binary-weighted cap_mim_m3_1 array (91 fF unit) with kit-inverter drivers at VREF and ground. A bias mirror takes its current from the IBIAS pin and is shut off by PD.

The control logic has no sequencer and no code register in the usual sense. An 8-bit shift register S, seeded with ones, takes each decision at its left end. A 3-bit counter K tracks the layer of the binary search and a flag F marks the sample phase. A small gate network decodes S, K and F into the plate drives, and an 8-bit output register holds the code, 19 flip-flops once synthesised. The logic is SystemVerilog (`rtl/sar_logic.sv`). It runs inside the ngspice transient through `d_cosim` (Icarus) in the convert and wake benches. The kit's OpenROAD flow places and routes it on sky130_fd_sc_hd (`make flow`), and the run, hold and sleep benches take the routed netlist typed out as kit-cell subcircuits.

asar10 is its 10-bit variant on the same drawn leaves: 10 bits in 12 cycles (166.7 kS/s at 2 MHz, code floor(VIN / 0.78125 mV)) or, with its resolution pin RES low, 8 bits in 10 cycles with the code on DATA9..DATA2. The same logic at a width of 10 drives DAC2's eight bits as in asar8, and its two extra trials step Y down on a small drawn leaf beside DAC1, the lsb_array, which holds a half and a quarter of the array unit. It is built and signed off as a converter on the extracted leaves (`spice/asar10.spice`, `signoff/asar10.toml`); its assembled macro and LEF are not built yet (section [asar10](#asar10-the-10-bit-variant)).

```
                           ref[7:0], gnd[7:0]
               +--------------------------------------------+
               v                                            |
 VIN --[switch]--> Z  DAC2 array ---+                       |
                                    |   +--------+  comp  +-----------+
                                    +-->|  core  |------->| sar_logic |--> DATA7..0, EOC
                                    +-->| preamp |        | S  K  F   |<-- CLK, PD
 VREF (MSB) -----> Y  DAC1 array ---+   | latch  |<-------| O         |
               ^                        +--------+  latch +-----------+
               |                            ^      (4 delay     |
               +-------- sample, reset_ref -|------- cells) ----+
                                            |
 IBIAS --[bias mirror, off in PD]-----------+
```

Every analog leaf is drawn, each by a short gdstk script in `layout/` that writes `build/gds/CELL.gds` (`make layout`), and every converter bench simulates each leaf as Magic extracts it from its layout, with capacitance only. Each kit cell in a bench (the latch's delay cells, DAC1's sample inverter, the logic's cells in the run, hold and sleep benches and the benches' own interface cells) is extracted the same way from the kit's layout (`parasitics = "c"` in `signoff/asar8.toml`). The converter's benches keep the top level, `spice/asar8.spice`, as a schematic: the wiring between its blocks enters them as the assembled macro's extracted load on each net (`benches/wires.inc`), and the routed logic runs there without its wire parasitics. The assembled macro, with every wire and the logic's routing extracted, runs in a bench of its own (`signoff/macro.toml`). A real-number SystemVerilog model of the converter (`model/asar8_model.sv`) wraps the same `rtl/sar_logic.sv` and takes its parameters from block runs of the extracted leaves at the corner being judged; it converts the long records behind SNDR and DNL. A mismatch sample of the model draws every block anew, so the model's samples share the kit's statistics but are not copies of the transistor converter's sample of the same number (`doc/model.rst`). The datasheet is `doc/datasheet.rst`. `signoff/pending` lists every open item with its reason.

| Leaf | Layout script | Size | Placed in the converter | Configuration and its row | Figure |
|---|---|---|---|---|---|
| core | `layout/core.py` | 25.6 x 62.5 um | once, between Z and Y | `signoff/core.toml`: match, offset sigma of 30 samples at most 4.7 mV at every corner | 3.70 to 3.88 mV |
| dac_array | `layout/dac_array.py` | 146.6 x 165.6 um | twice, as DAC2 on Z and DAC1 on Y | `signoff/dac_array.toml`: array_gain, gain error within 0.2 % either way at fast_hot, loaded by the extracted core and switch | -0.031 % |
| sample_switch | `layout/sample_switch.py` | 8.71 x 13.11 um | twice, on Z and as the dummy on Y | `signoff/sample_switch.toml`: track, at most 0.1 LSB at slow_cold, loaded by the extracted array and core | 0.033 LSB |
| bias | `layout/bias.py` | 11.70 x 20.68 um | once | `signoff/bias.toml`: tail_current, 6.4 to 9.6 uA at every corner, into the extracted core | 6.71 to 8.43 uA |
| lsb_array | `layout/lsb_array.py` | 28.10 x 25.87 um | in asar10 only, once on Y beside DAC1 | `signoff/lsb_array.toml`: lsb_steps, both step weights within 0.015 of 1/2 and 1/4 of the DAC2 unit step at every corner, loaded by DAC1, the core and the dummy switch | 0.0005 to 0.0068 |

Each configuration runs Magic's and KLayout's DRC, netgen's LVS and the extraction on its leaf and on the leaves that load it, then judges its row on the extracted netlists, and each ends SIGNOFF PASS. `make plot` draws each leaf into `doc/CELL_layout.png` with KLayout's Python (`scripts/plot_layout.py`).

![Comparator core layout, 25.6 x 62.5 um](doc/core_layout.png)

The core: from the bottom, the loads and the cross pair as two rows of a quad, the input pair common-centroid with a dummy finger at each end in its own n-well tied to the common source, the tail, then the latch, mirrored about its vertical axis. Each pair's routing is mirrored too, and a guard ring and taps surround the core.

![Capacitor array layout, 146.6 x 165.6 um](doc/dac_array_layout.png)

The capacitor array: 16 x 16 units of sky130_fd_pr__cap_mim_m3_1 (6.6 x 6.6 um, 91.1 fF at tt), each its own instance, in rows whose bottom plates are shared by one bit (7, 6, 7, 5, 7, 6, 7 from the bottom, mirrored above the middle), so every group's centroid is the array's centre. The two middle rows split bits 4 to 0 point-symmetrically, with bit 0 and the termination at the centre, and a ring of 68 dummies with both plates on vss surrounds the units. The top plate is a met4 mesh over the unit centres inside a met4 fence on the bit 7 plate, with met2 skirts of the bottom plates under every gap, so that its fringe ends on its own bottom plates: only 3.9 fF of it reaches vss. The mesh rows run over the end units and the mesh columns stop 1.55 um short of the outer edge over the two outer rows, so that every bit's units carry the same share of top-to-bottom coupling (2.92 fF a unit from the extraction) and the mid-scale step matches the lower bits' sum plus one (`doc/failures/array_midscale_step.rst`). It leaves at the right edge near the middle. The bottom plates reach the drivers by met1 lines under the array and met2 tracks under the bottom dummy row, and the eight drivers, the reset switch and their kit cells sit along the bottom edge with every other port and a met3 VREF strap.

The sampling switch: the pfet_01v8_lvt in two fingers of 6/0.35 in its own n-well on VREF and the nfet_01v8 in two fingers of 1.5/0.5 beside it, with top taking only the inner strip of each device, inside a substrate ring, and the two kit inverters of its gate drive in a row below. vin leaves at the left edge and top at the right. The bias: the two 8/0.5 diode units side by side between two shorted dummies of the same size in one n-well on VDD, the power-down switches below them, and a substrate ring, with bias at the right edge.

## The macro

`layout/asar8.py` assembles the macro from the drawn leaves, the routed logic's GDS from `make flow`, the four latch delay cells and DAC1's sample inverter, and draws every wire between them as an explicit track (`make layout` writes `build/gds/asar8.gds`). It is 359.9 x 209.1 um, 0.0753 mm2.

![Assembled macro, 359.9 x 209.1 um](doc/asar8_layout.png)

DAC2 and DAC1 stand side by side as mirror images about the macro's axis, 66 um apart. The core sits on the axis upside down, so that its input tracks are level with the arrays' top-plate ports and its latch input and comparator output face the logic below it. Z and Y run in met4 straight from each port to the core's input track, over the sampling switch on Z and its dummy on Y, which are mirror images too. The bias sits beside the core, under the switch. The logic sits at the bottom of the gap with the delay row above it, and DAC1's sample inverter sits under DAC1's driver row, all away from Z and Y. The flow places the logic's pins on the sides that face their blocks (`flow/pins.tcl`): the plate drives leave its left side in met3 and run under DAC2 to its driver row, reset_ref leaves its right side for DAC1, and latch and comp leave its top for the delay row and the core. A corridor on each side of the logic carries the met4 VDD and VSS straps and the slow lines (IBIAS, PD, sample and VREF for the switches). VSS, VDD and VREF run as met5 straps along the bottom edge with a pin at each end, the digital pins and IBIAS leave at the bottom edge and VIN at the top.

`signoff/macro.toml` signs the macro off as one drawn block: Magic's and KLayout's DRC, netgen's LVS of the whole layout against `spice/asar8.spice` with the leaves' and the logic's netlists, the extraction and the LEF check, and two rows. macro_codes runs two conversions of 537.790 mV at tt on the whole extracted macro (`benches/macro.sp`), and antennas counts the violations of Magic's antenna check on the layout (`meas/antenna.py`), since signoff's own checks leave antennas out. Its planted fault `crossed_inputs_at_core` lands Z on the preamp's inn track and Y on inp, and LVS catches it.

| View | File | Made by |
|---|---|---|
| layout | `build/gds/asar8.gds` | `make` (`make layout`) |
| LEF abstract, with the pins' antenna areas | `build/lef/asar8.lef` | `make` (`make lef`, Magic's `lef write`, `layout/lef.tcl`) |
| netlist | `spice/asar8.spice`, with `core`, `bias`, `dac_array`, `sample_switch` and `sar_logic` in `spice/` | committed; `make` types out `spice/sar_logic.spice` and `spice/dac_array.spice` |
| extracted netlist | `build/extracted/asar8.spice` | `signoff extract signoff/macro.toml asar8` |
| Verilog pin view | `model/asar8.v` | committed |
| real-number model | `model/asar8_model.sv` | committed |
| datasheet | `doc/datasheet.rst` | committed |

## Results

Every figure below comes from one `signoff run signoff/asar8.toml` (with `signoff/core.toml` for the core alone and `signoff/macro.toml` for the assembled macro) of this revision, which ended SIGNOFF PASS; all three do. Each row is measured by the bench of its name, except comp_hold and run_codes (hold bench), tail_headroom (core_headroom), track (switch_ron), plate_levels (dac_levels), digitize_stretch (digitize), ramp_typical (ramp), logic_bench and logic_reset (logic), gate_level (gates) and flip_flops, route, setup_slack and hold_slack (flow). The Source column says what was simulated: "extracted" is the converter on transistors with every leaf and kit cell extracted from its layout and the macro's extracted wiring between the blocks as loads; "extracted macro" is the assembled macro extracted as one block, the logic's cells and routing included; "layout" is a check of the drawn macro; "model" is the real-number model with parameters from block runs of that same view at the same corner and sample; "RTL", "routed" and "OpenSTA" are the logic in Icarus, its routed netlist in Icarus on the kit's cell models, and OpenSTA on the routed netlist with its parasitics at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, 100 C) Liberty corners with a 5 % derate. Where a row takes samples, the figure is the worst of them. `doc/extracted.rst` sets the extracted figures for offset, the leaves' own benches, comp_hold and the convert residuals beside the schematic's.

| Row | Figure | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|---|
| convert_typical, convert | worst code error over the six held inputs | at most 1 | 1 | 1 | 1 | extracted |
| wake | cycles from PD release to the first valid code | at most 20 | 15 | 15 | 15 | extracted |
| sleep | supply current in power-down, clock running | at most 25 uA | | | 2.67 uA | extracted |
| run | power from VDD and VREF while converting | at most 120 uW | 31.3 uW | | | extracted |
| match | comparator offset sigma, 30 fixed-seed samples | at most 4.7 mV | 3.81 mV | 3.70 mV | 3.88 mV | extracted |
| match_stretch (stretch) | the same | at most 2 mV | missed, 3.81 mV | missed, 3.70 mV | missed, 3.88 mV | extracted |
| comp_hold | CLK pin to change of `comp`, logic as kit cells | at least 1 ns | | | 2.63 ns | extracted |
| run_codes | code error in the hold bench, logic as kit cells | at most 1 | 1 | | 1 | extracted |
| memory | trip-point shift after full-scale decisions of each sign | at most 0.31 mV | | 0.0009 mV | 0.0031 mV | extracted |
| tail_headroom | preamp tail VDS - VDSAT, inputs at VREF/2 | at least 50 mV | | 107.6 mV | | extracted |
| dac_settle | top plate to 0.1 LSB after the MSB step | at most 200 ns | | 86 ns | | extracted |
| track | tracking error after 1 us from 1 kOhm | at most 0.1 LSB | | 0.033 LSB | | extracted |
| plate_levels | VREF current after the plates settle | at most 10 nA | 0.055 nA | | | extracted |
| digitize | SNDR, 10.0 kHz tone at -0.5 dBFS, 4,096 samples, 8 samples at -40 C and 8 at 125 C | at least 44 dB | | 49.11 dB (125 C), 49.27 dB (-40 C) | | model |
| digitize_stretch (stretch) | the same, 8 samples | at least 47 dB | 49.23 dB | | | model |
| ramp | largest DNL magnitude, ramp of 16,384 samples, 8 samples | at most 0.5 LSB | 0.099 LSB | 0.099 LSB | 0.133 LSB | model |
| ramp_typical | the same, no mismatch | at most 0.5 LSB | 0.099 LSB | | | model |
| agree | largest code difference, model against transistors, six held inputs | at most 1 | 0 | 0 | 0 | model and extracted |
| macro_codes | code error over two conversions of 537.790 mV, whole macro | at most 1 | 1 | | | extracted macro |
| antennas | violations of Magic's antenna check on the assembled macro | 0 | 0 | | | layout |
| logic_bench | failed checks of the self-checking logic bench (55,352 checks) | 0 | 0 | | | RTL |
| logic_reset | output bits unknown after reset | 0 | 0 | | | RTL |
| gate_level | half cycles where the routed netlist differs from the RTL (of 5,797) | 0 | 0 | | | routed |
| flip_flops | flip-flops in the routed netlist | at most 20 | 19 | | | OpenSTA |
| route | violations after detailed routing | 0 | 0 | | | flow |
| setup_slack | worst setup slack, slow and fast | at least 0 | 43.793 ns (slow) | | | OpenSTA |
| hold_slack | worst hold slack, slow and fast | at least 0 | 0.234 ns (fast) | | | OpenSTA |

The six held inputs 537.790, 799.560, 617.310, 374.780, 143.500 and 1.120 mV convert to 171, 255, 197, 119, 45 and 0 at every corner. The input of 537.790 mV lies 0.29 mV (0.09 LSB) above the threshold of code 172. At its closest decision Z - Y is -0.22 mV at tt, -0.43 mV at slow_cold and +0.43 mV at fast_hot, each below the core's systematic offset at that corner (+0.28, +0.11 and +0.48 mV), so 171 there is within the row (`doc/extracted.rst`). The whole extracted macro gives 171 for it too, in both of its conversions (row macro_codes). Of the run power at tt, the routed logic draws 4.56 uW, and of the sleep current at fast_hot 2.29 uA, measured once for the datasheet in copies of the run and sleep benches with a meter in the logic's supply. Both grew (from 2.46 uW and 1.11 uA) once the kit cells were extracted with their wiring. The logic, flow and gate-level rows are judged once, not at each corner, for the reasons in `signoff/asar8.limits.toml`; the flow's slow and fast corners are its own Liberty corners. Each model row's worst sample and its figures at every corner are in `doc/model.rst`, and the logic's in `doc/logic.rst`. The figures at the crossings of the supply and temperature range are in `doc/crossings.rst`: every row is met there too.

Six planted faults check that the rows can fail. Each is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug, and `signoff run` applies it to a copy of the project and reruns the row that must catch it. In `signoff/asar8.toml`: `swapped_preamp_inputs` (the comparator's inputs swapped in the converter top, convert_typical gives 255 codes of error), `first_column_off_top` (the array's via3 loop starts at its second column, so the 16 units of the first column float off the top plate, and ramp_typical gives 1.0 LSB of DNL on the model) and `decode_bit_index` (the plate decode reads the shift register one place off, logic_bench counts 7,203 failed checks). In `signoff/core.toml`, `latch_cross_same_side` (the gate of one latch PMOS drawn on its own drain instead of the other side, caught by LVS), in `signoff/dac_array.toml`, `mesh_on_fence` (the rows of the top-plate mesh drawn one column too far to the left, onto the bit 7 fence, caught by LVS), and in `signoff/macro.toml`, `crossed_inputs_at_core` (Z and Y crossed where they land on the core, caught by LVS). The array's fault in the model's row took the place of an earlier one that cut a unit from the array's netlist: once the array was drawn, the converter simulated its layout, and that fault moved no figure. Two more planted faults guard asar10 and its lsb_array (section asar10).

## Margins

These budgets gate no row. Each comes from a short bench at its worst corner, on the extracted leaves, or for the last four from the assembled macro.

| Budget | Figure | Worst corner | Bench and run |
|---|---|---|---|
| systematic offset of the core, at most 1 mV | +0.28, +0.11, +0.49 mV at tt, slow_cold, fast_hot; at most +0.49 mV at the crossings | fast_hot | match with no mismatch, `make crossings` |
| sampling pedestal against VIN | -0.40 to +0.19 mV at tt, -0.29 to +0.03 mV at slow_cold, -0.54 to +0.47 mV at fast_hot, for VIN from 0 to 0.8 V | fast_hot | switch_leak, `make crossings` |
| gain error, array and pedestal, at most 0.2 % | +0.010, -0.100, +0.095 % at tt, slow_cold, fast_hot; -0.045 to +0.087 % at the crossings | slow_cold | dac_weight and switch_leak, `make crossings` |
| top-plate parasitic C_p with the drawn array, below one unit | 73.5 fF on a 91.1 fF unit at tt, 63.6 on 104.5 fF at slow_cold, 70.5 on 78.8 fF at fast_hot; 71.1 on 78.8 fF at fast_hot_low | fast_hot_low | dac_weight, `make crossings` |
| group weights w7 to w0 of the drawn array | 128.07, 64.06, 32.02, 16.01, 8.00, 4.00, 2.00, 1.00 LSB at tt; the MSB 127.92 to 128.25 LSB over the corners and crossings | fast_hot | dac_weight, `make crossings` |
| mid-scale step of DAC2, the carry from 8'h80 to 8'h7F against the lower bits' sum plus one | +0.0028, +0.0028, +0.0032 LSB at tt, slow_cold, fast_hot | fast_hot | the agree runs' arrays block run, `signoff run` |
| DAC settling, 0.1 LSB within 200 ns (row dac_settle) | 86 ns after the MSB step, 136 ns for the slowest of the other steps; 67 to 119 ns at the crossings | slow_cold | dac_settle, `signoff run`, `make crossings` |
| tracking, 0.1 LSB after 1 us (row track) | 0.033 LSB, worst switch resistance 3.02 kOhm at VIN = 0.68 V | slow_cold | switch_ron, `signoff run` |
| preamp tail current (row tail_current of `signoff/bias.toml`, 6.4 to 9.6 uA) | 7.64, 6.71, 8.43 uA at tt, slow_cold, fast_hot | slow_cold | core_headroom, `signoff run signoff/bias.toml` |
| decision memory, at most 0.31 mV (row memory) | 0.0009 mV; the preamp output falls to -0.38 V at each latch reset | slow_cold | memory, `signoff run` |
| comparator decision before the capturing CLK edge | 7.4 ns at 1 mV, 16.4 ns at 1 uV of overdrive, regeneration time constant 1.52 ns; an overdrive of 1e-72 V still resolves within the 248 ns to the edge | slow_cold | decision, `signoff sim analysis/asar8.toml decision --corner slow_cold` |
| area of the leaves | core 1,600 um2, dac_array 24,277 um2 (twice), sample_switch 114 um2 (twice), bias 242 um2: 50,600 um2 in all, before the logic and the wiring | | each leaf's `signoff run` |
| wiring on Z and on Y, array port to core input, at most 10 fF each and within 0.5 fF of each other | 2.62 fF on Z, 2.61 fF on Y, 0.017 fF apart | | `make wiring`: the extracted macro less each leaf's own extraction of its ports |
| coupling into Z or Y from latch, latch_late, clk, comp, data and eoc, at most 1 fF each | none extracted from any of them | | `make wiring` |
| VREF wiring, pin to the MSB driver, at most 5 Ohm | 1.12 Ohm to DAC2's and 1.20 Ohm to DAC1's from the nearer pin, 3.67 and 3.75 Ohm from the far one | | `make layout`: drawn squares and vias with the kit's sheet and via resistances |
| area of the macro, at most 0.1 mm2 | 0.0753 mm2, 359.9 x 209.1 um | | `signoff run signoff/macro.toml` |

The array's termination is trimmed 14.3 fF below C_u - C_p, so the two gain terms are centred over the corners rather than from 0 to +0.2 %. C_p stays below one unit at every corner and crossing, by 7.8 fF at fast_hot_low, where the unit is smallest. It holds the drawn wire from the array to the core, 2.62 fF from the macro's extraction, which took the place of a 4 fF estimate.

The decision bench fires the latch once with both inputs on array-sized capacitors and finds the trip point, then the delay from the latch clock to `comp` at overdrives of 1 mV to 1 uV. The time constant comes from the decade between 100 and 10 uV, and the window extrapolates it to the capturing edge. The extracted latch is about four times slower than its schematic (1.99 ns at 1 mV and 0.20 ns at slow_cold on the schematic), because the wiring on its minimum-size devices' nodes is several times their own capacitance. The margin stays over 200 ns. `doc/extracted.rst` has the figures at every corner.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| VREF | input | reference, 800 mV, drives both arrays |
| VIN | input | analog input, 0 to VREF |
| IBIAS | input | 4 uA sunk from the pin by your NMOS mirror, opened in power-down |
| CLK | input | 2 MHz, 50 % duty |
| PD | input | power-down, active high, asynchronous. Release it ahead of a rising CLK edge (every bench releases it half a cycle, 250 ns, ahead). Hold it high while VDD ramps up. |
| DATA7..DATA0 | output | code, MSB in DATA7, held for a whole conversion |
| EOC | output | high for one cycle after a new code loads. Read DATA at its falling edge. |

The first valid code after PD is released arrives with the 15th rising CLK edge. A conversion then completes every ten cycles. The sample is taken on the rising edge that ends the sample phase, two cycles after EOC rises.

## asar10, the 10-bit variant

asar10 converts 10 bits in 12 cycles (166.7 kS/s at 2 MHz, code floor(VIN / 0.78125 mV)) or, with RES low, 8 bits in 10 cycles (200 kS/s) with the code left-aligned on DATA9..DATA2 and DATA1..DATA0 low, so both modes read on one scale. RES is read at the rising edge that ends the sample phase, so a change takes effect at the next conversion and never during a search. Its top, `spice/asar10.spice`, holds asar8's drawn leaves wired as in asar8, the logic at a width of 10 (`sar_logic10`, 26 flip-flops) and one more drawn leaf on Y, the lsb_array.

```
                           ref[9:2], gnd[9:2]
               +----------------------------------------------+
               v                                              |
 VIN --[switch]--> Z  DAC2 array ---+                         |
                                    |   +--------+  comp  +-------------+
                                    +-->|  core  |------->| sar_logic10 |--> DATA9..0, EOC
                                    +-->| preamp |        | S  K  F  M  |<-- CLK, PD, RES
 VREF (MSB) -----> Y  DAC1 array ---+   | latch  |<-------| O           |
                   Y  lsb_array ----+   +--------+  latch +-------------+
                      (C/2, C/4, trim)      ^      (4 delay     |    |
                   ^        ^               |       cells)      |    |
                   |        +---------------|-------------------+    |  ref[1:0], gnd[1:0]
                   +-------- sample, reset_ref ----------------------+
                                            |
 IBIAS --[bias mirror, off in PD]-----------+
```

DAC2 stays asar8's 8-bit array, since a termination of C_u/4 - C_p cannot exist while the top plate's parasitic C_p is near one unit. After the eighth decision DAC2 holds the decided bits inverted (B2 = 255 - c), so Z - Y lies between -1 and 0 LSB8. The lsb_array's two plates rest at VREF from before Y is released; the ninth trial drops the half plate to ground, which lowers Y by half an LSB8, and the tenth drops the quarter plate, so the trials test VIN against (c + 1/2) and then (c + 1/4 or 3/4) LSB8. A 1 puts the plate back and a 0 leaves it down. In 8-bit mode both plates stay at VREF. The lsb_array also carries a trim capacitor, at ground while sampling and at VREF after, which sets Y's rest level.

![LSB array layout, 28.1 x 25.9 um](doc/lsb_array_layout.png)

The lsb_array (`layout/lsb_array.py`, 28.10 x 25.87 um, 727 um2): three cap_mim_m3_1 squares in a row, the trim (4.62 um), the half plate (4.62 um) and the quarter plate (3.21 um), each with the array unit's met4 mesh and met2 skirts scaled by its side against the unit's, so that its top-to-bottom wiring is the same share of its step as a DAC2 unit's (`doc/failures/lsb_wiring_share.rst`). Below each capacitor stands a driver like the array's bit 0: a minimum lvt PMOS to VREF in an n-well on VREF and a minimum NMOS to ground, each with its own tap column, driven through a kit inverter and buffer with a kit tap cell beside them along the bottom. The top plate leaves in met4 at the right edge, the other ports in met2 and met3 at the bottom. The trim is drawn as the half plate, 25 fF short of the leaf's own load on Y, so that Y rests 0.14 LSB8 (0.44 mV) below DAC1's own level, which takes most of the converter's fixed error out (`doc/failures/y_rest_trim.rst`). `signoff/lsb_array.toml` signs it off with DAC1, the core and the dummy switch on Y and DAC2 and the switch on Z, all extracted; its row lsb_steps holds both step weights within 0.015 of 1/2 and 1/4 of the DAC2 unit step at every corner. Its planted fault `lsb_plates_swapped` swaps the two plates' drive lines in the netlist and the layout together, and lsb_steps catches it.

The logic is `rtl/sar_logic.sv` with its WIDTH parameter at 10: S and O of 10 bits, K of 4 and a mode flip-flop M that takes RES (`doc/logic.rst`). The 8-bit sequencer and decode stand in a generate branch of their own, so asar8's routed block is the same netlist as before. `make flow` places and routes the 10-bit logic into `build/flow10` (`flow/config10.mk`, `flow/pins10.tcl`) and types it out as `spice/sar_logic10.spice`: 26 flip-flops and 249 cells, 63.5 x 63.5 um. The model (`model/asar8_model.sv`) takes the same WIDTH and RES, steps Y for the two extra trials with the transistors' sign, and reads the lsb_array's two weights from a block run of the extracted leaves (`benches/lsb_weight.sp`) and Y's rest level from the arrays block run with the lsb_array on Y, at the corner being judged.

asar10's benches run on the same extracted leaves, with asar8's extracted wiring between the blocks as loads (`benches/wires.inc`). The lsb_array's own wiring to Y and to the logic is not drawn yet, since the assembled asar10 macro is not built (`asar10_macro` in `signoff/pending`). The logic runs as RTL through `d_cosim` in the convert and wake benches and as the routed kit cells in run10 and sleep10.

### Pins of asar10

asar10 has asar8's pins, with DATA9..DATA0 in place of DATA7..DATA0 and one more input.

| Pin | Direction | Function |
|---|---|---|
| RES | input | resolution: high for 10 bits in 12 cycles, low for 8 bits in 10 cycles on DATA9..DATA2. Read at the rising CLK edge that ends the sample phase; set it from the same register as PD, ahead of a rising edge. |
| DATA9..DATA0 | output | code, MSB in DATA9, held for a whole conversion; DATA1 and DATA0 low in 8-bit mode |

The first valid code after PD is released arrives with the 17th rising CLK edge at 10 bits and with the 15th in 8-bit mode. A conversion then completes every 12 cycles at 10 bits and every 10 in 8-bit mode. EOC and the sample phase keep asar8's timing.

### Results of asar10

Every figure comes from one `signoff run signoff/asar10.toml` of this revision, which ended SIGNOFF PASS, except ramp10 and ramp10_inl at slow_cold and fast_hot, which come from `signoff sim signoff/asar10.toml ramp10 --corner slow_cold,fast_hot` of the same revision (the row took those corners after that sign-off run). The rows are the project's own, with the limits of the plan, and no limit of them was eased. Each row is measured by the bench of its name, except digitize10_stretch (digitize10), ramp10_inl (ramp10), logic10_bench and logic10_reset (logic10), gate_level10 (gates10) and flip_flops10, route10, setup_slack10 and hold_slack10 (flow10). The sources are those of asar8's table. Where a row takes samples, the figure is the worst of them.

| Row | Figure | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|---|
| convert10 | worst 10-bit code error over the six held inputs | at most 1 | 1 | 1 | 0 | extracted |
| convert8_mode | worst 8-bit code error over the six held inputs, RES low | at most 1 | 1 | | | extracted |
| wake10 | cycles from PD release to the first valid 10-bit code | at most 24 | 17 | 17 | 17 | extracted |
| sleep10 | supply current in power-down, clock running, logic as kit cells | at most 25 uA | | | 3.21 uA | extracted |
| run10 | power from VDD and VREF over one 10-bit conversion after the first code, logic as kit cells | at most 120 uW | 32.99 uW | | | extracted |
| digitize10 | SNDR, tone of 205 cycles in 4,096 samples (8.34 kHz), -0.5 dBFS, 8 samples at -40 C and 8 at 125 C | at least 56 dB | | 58.63 dB (125 C), 60.03 dB (-40 C) | | model |
| digitize10_stretch (stretch) | the same, 8 samples | at least 58.9 dB | 59.64 dB | | | model |
| ramp10 | largest DNL magnitude, ramp of 32,768 samples, 8 samples | at most 0.5 LSB | 0.344 LSB | 0.312 LSB | 0.379 LSB | model |
| ramp10_inl | largest INL magnitude, the same ramps | at most 1 LSB | 0.373 LSB | 0.404 LSB | 0.418 LSB | model |
| agree10 | largest code difference, model against transistors, six held inputs | at most 1 | 0 | 1 | 0 | model and extracted |
| logic10_bench | failed checks of the logic bench at 10 bits and in 8-bit mode (301,594 checks) | 0 | 0 | | | RTL |
| logic10_reset | output bits unknown after reset | 0 | 0 | | | RTL |
| gate_level10 | half cycles where the routed netlist differs from the RTL (of 31,605) | 0 | 0 | | | routed |
| flip_flops10 | flip-flops in the routed netlist | at most 26 | 26 | | | OpenSTA |
| route10 | violations after detailed routing | 0 | 0 | | | flow |
| setup_slack10 | worst setup slack, slow and fast | at least 0 | 42.698 ns (slow) | | | OpenSTA |
| hold_slack10 | worst hold slack, slow and fast | at least 0 | 0.251 ns (fast) | | | OpenSTA |
| lsb_steps (`signoff run signoff/lsb_array.toml`) | larger error of the two step weights against 1/2 and 1/4 of the DAC2 unit step | at most 0.015 | 0.0005 | 0.0068 | 0.0057 | extracted |

The six held inputs 537.790, 799.560, 617.310, 374.780, 143.500 and 1.120 mV give 687, 1022, 789, 479, 183 and 1 at tt and slow_cold and 688, 1023, 790, 479, 183 and 1 at fast_hot, against 688, 1023, 790, 479, 183 and 1. With RES low at tt they give 171, 255, 197, 119, 45 and 0 on DATA9..DATA2, as asar8 does. The run power splits into 29.62 uW from VDD and 3.37 uW from VREF, averaged from 8.75 to 14.75 us over the conversion of 537.790 mV that follows the first code. At slow_cold the model gives 184 for 143.500 mV where the transistors give 183, which lies 0.53 mV above the threshold of 183 and 0.25 mV below that of 184; every other code agrees at every corner. The logic bench covers 1,359 conversions, 283 of them in 8-bit mode, every 10-bit and every 8-bit code, RES changed between conversions and flipped mid-search, and PD asserted in a trial, on a Y plate's trial and with EOC high. The figures of each model row at every corner are in `doc/model.rst`, and the logic's in `doc/logic.rst`.

Two planted faults check that the 10-bit rows can fail: `lsb_plates_swapped` of `signoff/lsb_array.toml` (above) and, in `signoff/asar10.toml`, `y_plate_sense`, which drives the Y plates with DAC2's sense, the sign that finding E1 of the design review corrected. The logic bench counts 64,187 failed checks with it.

### Margins of asar10

These are the 10-bit budgets of the plan. They gate no row. Each comes from a short bench at its worst corner, on the extracted leaves. LSB10 is 0.78125 mV and LSB8 3.125 mV.

| Budget | Figure | Worst corner | Bench and run |
|---|---|---|---|
| gain error, array and pedestal, the measured spread centred: +-0.10 % | +0.010, -0.100, +0.095 % at tt, slow_cold, fast_hot: a spread of 0.195 %, centred at -0.003 % within +-0.098 % (1.0 LSB10 at full scale); -0.045 to +0.087 % at the crossings. One attempt to narrow it at its source, a smaller sampling switch, gave 0.170 % and took the tracking error at slow_cold from 0.033 to 0.061 LSB8; it was not taken (`doc/gain_spread.rst`) | slow_cold, fast_hot | dac_weight and switch_leak, `make crossings` |
| gain of the transistor converter, from the six held inputs | the threshold shift rises by 0.068 % and 0.138 % of the input at tt and slow_cold and falls by 0.051 % at fast_hot, from 1.120 to 799.560 mV: gains of -0.07, -0.14 and +0.05 % | slow_cold | convert10 residuals and the core's offset in the agree10 block runs, `signoff run signoff/asar10.toml` |
| mid-scale step of DAC2 against the lower bits' sum plus one, within 0.03 LSB8 | +0.0033, +0.0029, +0.0023 LSB8 at tt, slow_cold, fast_hot | tt | arrays block run with the lsb_array on Y, agree10, `signoff run signoff/asar10.toml` |
| fixed error at VIN near 0 (core offset, Y's rest level against VREF/2, pedestal), at most 0.4 mV | -0.03, -0.31, +0.31 mV at tt, slow_cold, fast_hot | slow_cold | the residual of 1.120 mV in convert10 and the core's offset in the agree10 block runs |
| threshold shift of each held input inside its code window | see the table below: at fast_hot every input lies inside its window; at tt and slow_cold 537.790, 799.560 and 617.310 mV lie above theirs and read one code low, within the row convert10; not met | slow_cold | convert10, `signoff run signoff/asar10.toml` |
| INL of the transistor converter, at most 0.25 LSB10 | 0.12, 0.12, 0.16 LSB10 at tt, slow_cold, fast_hot at the six held inputs, against the line through 1.120 and 799.560 mV. On the model with the comparator noise set to 0, a ramp of 32,768 samples gives 0.17, 0.22 and 0.22 LSB10; with the noise estimate (row ramp10_inl) 0.35 LSB10 at tt, since the histogram of 30 samples a code takes the noise as well | fast_hot | convert10 residuals; the model ramps without noise were run once by hand on the parameter files of the agree10 block runs with `noise_mv` set to 0 |
| held charge lost to the last decision, at most 0.1 LSB10 (leakage at most 0.33 nA) | droop of 0.0078 LSB8 over 4.5 us with VIN at 0, which is 0.11 nA on 20.2 pF and 0.033 LSB10 over the 4.75 us of a 10-bit hold | fast_hot | switch_leak, `make crossings` |
| comparator noise, estimated from `.noise`, at most 0.25 mV rms | 0.145, 0.119, 0.172 mV at tt, slow_cold, fast_hot | fast_hot | noise block run of agree10 |
| step weights of the lsb_array, as a fraction of the DAC2 unit step | 0.5002 and 0.2503 at tt, 0.5055 and 0.2567 at slow_cold, 0.4948 and 0.2440 at fast_hot | slow_cold | lsb_weight block run of agree10 |
| CPU time of one run, at most 4 minutes | see "CPU time": every asar10 bench but run10 | | `/usr/bin/time` |

The threshold shift at an input is the core's offset less the residual's departure from its ideal value: how far the code's threshold near that input has moved, positive where the converter reads low. An input reads its own code where the shift lies between VIN less the code's upper edge and VIN less its lower edge. The shifts in mV, with the window beside each input:

| VIN | Window | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 537.790 mV | -0.49 to +0.29 | +0.36 (687) | +0.39 (687) | -0.07 (688) |
| 799.560 mV | -0.44 to +0.34 | +0.52 (1022) | +0.79 (1022) | -0.10 (1023) |
| 617.310 mV | -0.66 to +0.12 | +0.43 (789) | +0.49 (789) | -0.06 (790) |
| 374.780 mV | -0.22 to +0.56 | +0.21 (479) | +0.13 (479) | -0.00 (479) |
| 143.500 mV | -0.25 to +0.53 | -0.02 (183) | -0.21 (183) | +0.11 (183) |
| 1.120 mV | -0.44 to +0.34 | -0.03 (1) | -0.31 (1) | +0.30 (1) |

The shift grows with the input at tt and slow_cold, which is the gain spread: the fixed error near 0 V is inside its budget at every corner, and the gain at slow_cold adds 1.1 mV over the range, so the top of the range reads one code low there. A larger trim of Y's rest level would centre the shifts over the range but take the fixed error at slow_cold past its 0.4 mV (`doc/failures/y_rest_trim.rst`). Under the kit's capacitor mismatch (0.47 %·um, sigma 0.070 % for the unit), the ramp10 rows include the scatter of every step; at the 2.8 %·um of the kit's older model files the MSB step would scatter by 0.26 LSB10 (sigma, computed, not simulated), which the datasheet states.

## Use

You need the tools listed below, the kit at `$PDK_ROOT` (`/opt/pdk` by default) and the OpenROAD flow scripts at `$FLOW_HOME` (`/opt/orfs/flow` by default). Build the logic, place and route it, type out the netlists and the array, then run one conversion bench at the typical corner:

```
make all
signoff sim signoff/asar8.toml convert --corner tt
signoff sim signoff/asar10.toml convert10 --corner tt
```

Run the unit tests and the whole sign-off, then list the open items:

```
make test
```

`make tables` rebuilds the gm/ID, delay and on-resistance tables in `tables/` from ngspice sweeps. `make layout` runs each script in `layout/` into `build/gds/CELL.gds`, the macro's `build/gds/asar8.gds` last, `make lef` writes the macro's LEF into `build/lef/asar8.lef`, and `make flow` runs the kit's OpenROAD flow on the logic into `build/flow` and on the 10-bit logic into `build/flow10` (all three part of `make all`; `spice/sar_logic.spice` and `spice/sar_logic10.spice` are typed out from the routed netlists and committed). `make wiring` extracts the macro and its leaves and prints the wiring between the blocks (the loads in `benches/wires.inc`) and its coupling into Z and Y. `make plot` redraws each leaf's and the macro's `doc/CELL_layout.png` and `doc/logic_layout.png` with KLayout's Python, and `make datasheet-plots` remakes the datasheet's other plots from nominal runs at tt, asar10's ramp and spectrum (`doc/ramp10.png`, `doc/spectrum10.png`) among them. Each bench in `benches/` is a plain ngspice deck named after its row, and `signoff sim` runs it at any corner of `signoff/asar8.limits.toml` (or of `signoff/asar10.toml` for the benches whose names end in 10). The code capture in `meas/capture.py` reads the outputs that the convert, wake, run, hold and macro benches write, at 8 or 10 bits.

Two configurations outside `signoff/` include `signoff/asar8.toml` and are never run by CI. `crossings/asar8.toml` adds four corners at the crossings of the supply and temperature range; `make -j2 crossings` runs every block's short bench and convert there, and the budgets at the signoff corners, and writes `doc/crossings.rst` from the logs. `analysis/asar8.toml` holds the decision bench (delay against overdrive) and the offset-source bench behind `doc/mismatch.rst`, which needs `--schematic`.

## CPU time

Each bench was run once with `signoff sim ... -j 1`, five at a time on 8 cores, at the corners where it is judged, and the user time was taken with `/usr/bin/time` (the short benches eight at a time, beside `make crossings`). Every leaf and kit cell is extracted in every run: each array brings 324 MIM units (its 68 dummies among them) and 310 wiring capacitors. The budget is the plan's.

| Bench | CPU time | Budget |
|---|---|---|
| convert | 64 s at tt, 65 s at slow_cold, 70 s at fast_hot | 3 min |
| wake | 58 s at tt, 57 s at slow_cold, 56 s at fast_hot | 1 min |
| sleep | 77 s at fast_hot | 1 min |
| run | 381 s at tt | 2 min |
| hold | 286 s at tt, 289 s at fast_hot | |
| macro (whole extracted macro) | 199 s at tt, run alone | 4 min |
| antenna (Magic on the macro) | 42 s | |
| match | 4.8 s for one run | 10 s |
| memory | 15 s at fast_hot, 16 s at slow_cold | |
| dac_settle | 16 s | |
| dac_levels | 9 s | |
| dac_weight | 10 s | |
| switch_ron | 10 s | |
| switch_leak | 15 s | |
| core_headroom | 2.2 s | |
| digitize | 11 s a run, block runs and model | |
| ramp | 29 s a run, block runs and model | |
| agree | 86 s at slow_cold, block runs, model and transistor convert | |
| logic | 1.2 s | |
| gates | 1.5 s | |
| flow (figures from the routed design) | 1.9 s | |
| `make flow` (the OpenROAD flow itself) | 108 s of wall time | |
| convert10 | 105 s at tt, 99 s at slow_cold, 95 s at fast_hot | 4 min |
| convert8_mode | 96 s at tt | 4 min |
| wake10 | 77 s at tt, 69 s at slow_cold, 72 s at fast_hot | 4 min |
| sleep10 | 127 s at fast_hot | 4 min |
| run10 | 590 s at tt | 4 min, missed |
| digitize10 | 32 s a run, block runs and model | 4 min |
| ramp10 | 58 s a run, block runs and model | 4 min |
| agree10 | 124 s at slow_cold, block runs, model and transistor convert10 | 4 min |
| lsb_weight (`signoff/lsb_array.toml`) | 10 s at fast_hot | |
| logic10 | 2.6 s | |
| gates10 | 3.2 s | |
| flow10 | 2.0 s | |
| `make flow` with both widths | about 145 s of wall time for the two flows side by side, within `make -j8 all` | |

The asar10 benches were timed the same way on this revision, five at a time, the model benches with `--samples 2` and divided by their runs. The asar8 rows above come from an earlier revision and were not timed again on this one. The run10 bench is over the 4 minutes that the plan gives one run (E3 of the design review), though it averages over one conversion as the plan asks: its routed 10-bit logic has 249 kit cells against asar8's 101, each extracted with its wiring. A copy with a truncation tolerance of 2 and a 50 ns step cap, the macro bench's settings, took 518 s with the power within 0.1 %, and a copy with the 50 ns cap alone took 658 s, both run two at a time; neither comes near 4 minutes, so the bench keeps asar8's run settings (`doc/failures/run_timestep.rst`).

The machine behind this table runs the same decks 1.7 to 2 times slower than the one behind the table of the previous revision, and its times scatter by up to a quarter between runs of one deck. The hold bench of that revision, with its own netlists, took 255 to 261 s here against 146 s there, and the macro bench's deck took 179 to 247 s over five runs. The sleep bench's 77 s is therefore over its minute here, where it took 35 s there, and the run bench stays over its 2 minutes: with the routed logic as kit cells the netlist carries 1,288 more transistors in 101 cells, the set-up before the transient (expanding and parsing the kit's model cards) takes about 40 to 50 s, and the bench needs a fine time step across each clock edge (`doc/failures/run_timestep.rst`). In the macro bench, ngspice spends 128 s of its 176 s of transient analysis evaluating the devices. Its deck releases PD 0.4 us sooner than the hold bench, caps the step at 50 ns and sets a truncation tolerance of 2 in place of 1, which together took it from 259 s to 199 s with the same codes and every output edge within 0.03 ns. `.ci/run` on a clean clone with an empty HOME builds everything, including both flows, runs the tests and signs off all eight configurations. At the revision that added asar10 it took 26.1 minutes of wall time and 110 CPU-minutes (user) on 8 cores, within the 30 minutes that CI aims at. Its own count from `make all` to the end was 1,562 s. In that run:

- the rows of `signoff/asar10.toml` took 546 s, with run10 the longest bench;
- the rows of `signoff/asar8.toml` took 425 s and its planted faults 66 s;
- the rows of `signoff/macro.toml` took 180 s;
- the two flows took 90 and 147 s.

At the revision before asar10 and the lsb_array, with six configurations, `.ci/run` took 12.0 and 13.2 minutes, and `make signoff` in a working tree took 15.8 minutes. `make signoff` alone was not timed again with eight configurations.

An earlier run of `.ci/run` at that revision, in a clone whose folder name has a capital letter, failed the rows agree and agree10 and took 37.9 minutes, two corners of which waited out their 10-minute limit. ngspice lowercases the deck's path to the d_cosim image, so the transient ran without its logic (`doc/failures/cosim_image_path_case.rst`).

On a host that runs the decks 1.4 to 1.6 times slower again, `.ci/run` took 48.6 minutes and 230 CPU-minutes, over the 30 minutes and 120 CPU-minutes that CI aims at, and failed: run and run10 did not finish within their 10-minute time-outs. Run there with `signoff sim ... -j 1`, run took 598 s of CPU at tt, run10 824 s at tt and hold 421 s at fast_hot, with the same figures. Their time-outs are now 20, 30 and 20 minutes (`doc/failures/run_bench_time_out.rst`).

## Tools

| Tool | Used for |
|---|---|
| ngspice 45, with `d_cosim` | every bench |
| Icarus Verilog 13 | the logic inside `d_cosim`, the real-number model, the logic bench and the gate-level run |
| OpenROAD flow scripts (`$FLOW_HOME`), with OpenROAD, OpenSTA and Yosys with `read_slang` | synthesis, placement and routing of the logic on sky130_fd_sc_hd, and its timing |
| Magic, netgen and KLayout | DRC, LVS and extraction of the drawn leaves, the assembled macro and the kit cells in the benches, run by `signoff`; Magic's antenna check and `lef write` on the macro |
| Python 3.11 with numpy, scipy, matplotlib, pytest and gdstk | sizing tables, netlist scripts, the leaves' and the macro's layouts, code capture, SNDR and DNL, the wiring figures, the antenna count, the datasheet's plots, and their tests |
| KLayout's Python (`$PYTHON_EXE`) | the layout plots |
| `signoff` | the project's sign-off |

`signoff run` on each configuration in `signoff/` judges every row: `signoff/asar8.toml` the converter, `signoff/core.toml`, `signoff/dac_array.toml`, `signoff/sample_switch.toml`, `signoff/bias.toml` and `signoff/lsb_array.toml` each drawn leaf alone, `signoff/macro.toml` the assembled macro and `signoff/asar10.toml` the 10-bit converter (`signoff/include/corners.toml` holds the corners that the leaves and the macro share). `make signoff` runs them all. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. Every configuration ends SIGNOFF PASS at this revision. `signoff/pending` still lists the stretch row match_stretch, which gates nothing and is missed after three recorded attempts (`doc/mismatch.rst`), the antenna rules, which signoff's checks of a drawn cell leave out and which the row antennas of `signoff/macro.toml` stands in for (`antenna_rules`, a `tool:` row), and the part not built yet, the assembled asar10 macro with its LEF (`asar10_macro`).

## Documents

`doc/datasheet.rst` is the datasheet, for whoever puts the macro on a chip. `doc/model.rst` gives the real-number model's equations, its block runs and its figures, and `doc/logic.rst` the logic bench, the flow, its timing and the gate-level run. `doc/design_review.rst` keeps the faults found in the plan, in the first cut, in the plan for the drawn converter and in the drawn leaves and the 10-bit plan, their fixes and the bench that shows each. `doc/crossings.rst` (generated by `make crossings`) keeps every figure at the crossings of the supply and temperature range. `doc/mismatch.rst` breaks the offset into its sources and records the three attempts at the stretch row, and `doc/gain_spread.rst` the attempt to narrow asar10's gain spread over the corners. `doc/extracted.rst` sets the extracted leaves' figures beside the schematic's, and the assembled macro's codes beside the converter's. `doc/failures/` keeps a short note on each design failure met so far, with its cause and fix.
