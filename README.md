# asar8

asar8 is an 8-bit, 200 kS/s successive-approximation ADC hard macro for a general-purpose microcontroller on SKY130 (sky130A, sky130_fd_pr and sky130_fd_sc_hd). It runs from a 2 MHz clock, takes ten clock cycles a conversion and truncates, so the code is floor(VIN / 3.125 mV) for VREF = 800 mV. It holds its codes from 1.62 to 1.98 V and from -40 to 125 C.

The converter is dual-DAC single-ended. DAC2 samples VIN on its top plate Z through a CMOS transmission gate, with its MSB plate at VREF. DAC1 is held at ground while sampling and then moves its MSB plate to VREF, so its top plate Y rests at VREF/2. A PMOS-input preamp with a dynamic latch compares Z and Y. Both arrays are the same binary-weighted cap_mim_m3_1 array (91 fF unit) with kit-inverter drivers at VREF and ground. A bias mirror takes its current from the IBIAS pin and is shut off by PD.

The control logic has no sequencer and no code register in the usual sense. An 8-bit shift register S, seeded with ones, takes each decision at its left end. A 3-bit counter K tracks the layer of the binary search and a flag F marks the sample phase. A small gate network decodes S, K and F into the plate drives, and an 8-bit output register holds the code, 19 flip-flops once synthesised. The logic is SystemVerilog (`rtl/sar_logic.sv`). It runs inside the ngspice transient through `d_cosim` (Icarus) in the convert and wake benches. The kit's OpenROAD flow places and routes it on sky130_fd_sc_hd (`make flow`), and the run, hold and sleep benches take the routed netlist typed out as kit-cell subcircuits.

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

The comparator core (preamp and latch) is drawn: `scripts/draw_core.py` writes `build/gds/core.gds` with gdstk, and every converter bench simulates the core as Magic extracts it from that layout. The sampling switch, the arrays and the bias are still simulated from their schematics, with junction areas and estimated wire loads, and the logic from its routed netlist without its wire parasitics. A real-number SystemVerilog model of the converter (`model/asar8_model.sv`) wraps the same `rtl/sar_logic.sv` and takes its parameters from block runs of the extracted core, the arrays and the switch at the corner and mismatch sample being judged; it converts the long records behind SNDR and DNL. The datasheet is `doc/datasheet.rst`. `signoff/pending` lists every open item with its reason.

![Comparator core layout, 25.6 x 62.5 um](doc/core_layout.png)

The core layout (`make plot`, from `scripts/plot_core.py`): from the bottom, the loads and the cross pair as two rows of a quad, the input pair common-centroid with a dummy finger at each end in its own n-well tied to the common source, the tail, then the latch, mirrored about its vertical axis. Each pair's routing is mirrored too, and a guard ring and taps surround the core. `signoff run signoff/core.toml` signs it off alone: Magic and KLayout DRC, netgen LVS, extraction, and match on the extracted core with 30 fixed-seed samples at every corner.

The capacitor array is drawn too (`layout/dac_array.py`, 146.6 x 165.6 um): 16 x 16 units of sky130_fd_pr__cap_mim_m3_1, each its own instance, in rows whose bottom plates are shared by one bit (7, 6, 7, 5, 7, 6, 7 from the bottom, mirrored above the middle), two middle rows that split bits 4 to 0 point-symmetrically with bit 0 and the termination at the centre, and a ring of 68 dummies with both plates on vss. The top plate is a met4 mesh over the unit centres inside a fence on the bit 7 plate, with met2 skirts of the bottom plates under every gap, and leaves at the right edge near its middle. The bottom plates reach the drivers by met1 lines under the array and met2 tracks under the bottom dummy row, and the drivers and the reset switch sit along the bottom edge with every other port. `signoff run signoff/dac_array.toml` signs the array off alone, with the extracted core and the switch's schematic as loads: DRC, LVS, extraction, and array_gain at fast_hot. The converter's benches still simulate the array from its schematic until its layout is listed in `signoff/asar8.toml`.

## Results

Every figure below comes from one `signoff run signoff/asar8.toml` (and `signoff/core.toml` for the core alone) of this revision, which ended SIGNOFF PASS; both do. Each row is measured by the bench of its name, except comp_hold and run_codes (hold bench), tail_headroom (core_headroom), track (switch_ron), plate_levels (dac_levels), digitize_stretch (digitize), ramp_typical (ramp), logic_bench and logic_reset (logic), gate_level (gates) and flip_flops, route, setup_slack and hold_slack (flow). The Source column says what was simulated: "extracted" is the converter on transistors with the core extracted from its layout and the other blocks from their schematics; "model" is the real-number model with parameters from block runs of that same view at the same corner and sample; "RTL", "routed" and "OpenSTA" are the logic in Icarus, its routed netlist in Icarus on the kit's cell models, and OpenSTA on the routed netlist with its parasitics at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, 100 C) Liberty corners with a 5 % derate. Where a row takes samples, the figure is the worst of them. `doc/extracted.rst` sets the extracted figures for offset, comp_hold and the convert residuals beside the schematic's.

| Row | Figure | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|---|
| convert_typical, convert | worst code error over the six held inputs | at most 1 | 1 | 1 | 0 | extracted |
| wake | cycles from PD release to the first valid code | at most 20 | 15 | 15 | 15 | extracted |
| sleep | supply current in power-down, clock running | at most 25 uA | | | 1.49 uA | extracted |
| run | power from VDD and VREF while converting | at most 120 uW | 28.5 uW | | | extracted |
| match | comparator offset sigma, 30 fixed-seed samples | at most 4.7 mV | 3.81 mV | 3.70 mV | 3.88 mV | extracted |
| match_stretch (stretch) | the same | at most 2 mV | missed, 3.81 mV | missed, 3.70 mV | missed, 3.88 mV | extracted |
| comp_hold | CLK pin to change of `comp`, logic as kit cells | at least 1 ns | | | 1.95 ns | extracted |
| run_codes | code error in the hold bench, logic as kit cells | at most 1 | 1 | | 0 | extracted |
| memory | trip-point shift after full-scale decisions of each sign | at most 0.31 mV | | 0.0005 mV | 0.0001 mV | extracted |
| tail_headroom | preamp tail VDS - VDSAT, inputs at VREF/2 | at least 50 mV | | 107.6 mV | | extracted |
| dac_settle | top plate to 0.1 LSB after the MSB step | at most 200 ns | | 73 ns | | extracted, as load |
| track | tracking error after 1 us from 1 kOhm | at most 0.1 LSB | | 0.019 LSB | | extracted, as load |
| plate_levels | VREF current after the plates settle | at most 10 nA | 0.018 nA | | | extracted, as load |
| digitize | SNDR, 10.0 kHz tone at -0.5 dBFS, 4,096 samples, 8 samples at -40 C and 8 at 125 C | at least 44 dB | | 49.22 dB (125 C), 49.27 dB (-40 C) | | model |
| digitize_stretch (stretch) | the same, 8 samples | at least 47 dB | 49.28 dB | | | model |
| ramp | largest DNL magnitude, ramp of 16,384 samples, 8 samples | at most 0.5 LSB | 0.114 LSB | 0.114 LSB | 0.118 LSB | model |
| ramp_typical | the same, no mismatch | at most 0.5 LSB | 0.100 LSB | | | model |
| agree | largest code difference, model against transistors, six held inputs | at most 1 | 0 | 0 | 0 | model and extracted |
| logic_bench | failed checks of the self-checking logic bench (55,352 checks) | 0 | 0 | | | RTL |
| logic_reset | output bits unknown after reset | 0 | 0 | | | RTL |
| gate_level | half cycles where the routed netlist differs from the RTL (of 5,797) | 0 | 0 | | | routed |
| flip_flops | flip-flops in the routed netlist | at most 20 | 19 | | | OpenSTA |
| route | violations after detailed routing | 0 | 0 | | | flow |
| setup_slack | worst setup slack, slow and fast | at least 0 | 43.888 ns (slow) | | | OpenSTA |
| hold_slack | worst hold slack, slow and fast | at least 0 | 0.233 ns (fast) | | | OpenSTA |

The six held inputs 537.790, 799.560, 617.310, 374.780, 143.500 and 1.120 mV convert to 171, 255, 197, 119, 45 and 0 at tt. The input of 537.790 mV lies 0.29 mV (0.09 LSB) above the threshold of code 172, and the extracted core's systematic offset at tt is +0.28 mV, so 171 there is within the row; the schematic core gives 172. Of the run power at tt, the routed logic draws 2.46 uW, and of the sleep current at fast_hot 1.11 uA, measured once in copies of the run and sleep benches with a meter in the logic's supply (extracted core). The logic, flow and gate-level rows are judged once, not at each corner, for the reasons in `signoff/asar8.limits.toml`; the flow's slow and fast corners are its own Liberty corners. Each model row's worst sample and its figures at every corner are in `doc/model.rst`, and the logic's in `doc/logic.rst`. The figures at the crossings of the supply and temperature range are in `doc/crossings.rst`: every row is met there too.

Five planted faults check that the rows can fail. Each is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug, and `signoff run` applies it to a copy of the project and reruns the row that must catch it: `swapped_preamp_inputs` (the comparator's inputs swapped, convert_typical gives 255 codes of error), `short_bit6_group` (DAC2's bit-6 group one unit short in the array generator, ramp_typical gives 1.018 LSB of DNL on the model), `decode_bit_index` (the plate decode reads the shift register one place off, logic_bench counts 7,203 failed checks) in `signoff/core.toml`, `latch_cross_same_side` (the gate of one latch PMOS drawn on its own drain instead of the other side, caught by LVS) and, in `signoff/dac_array.toml`, `mesh_on_fence` (the rows of the top-plate mesh drawn one column too far to the left, onto the bit 7 fence, caught by LVS).

## Margins

These budgets gate no row. Each comes from a short bench at its worst corner, with the core extracted unless the line says otherwise.

| Budget | Figure | Worst corner | Bench and run |
|---|---|---|---|
| systematic offset of the core, at most 1 mV | +0.28, +0.11, +0.49 mV at tt, slow_cold, fast_hot; at most +0.49 mV at the crossings | fast_hot | match with no mismatch, `make crossings` |
| sampling pedestal against VIN | -0.43 to +0.16 mV at tt, -0.30 to +0.02 mV at slow_cold, -0.57 to +0.43 mV at fast_hot, for VIN from 0 to 0.8 V | fast_hot | switch_leak, `make crossings` |
| gain error, array and pedestal, at most 0.2 % | +0.110, -0.000, +0.195 % at tt, slow_cold, fast_hot | fast_hot | dac_weight and switch_leak, `make crossings` |
| decision memory, at most 0.31 mV (row memory) | 0.0005 mV; the preamp output falls to -0.38 V at each latch reset | slow_cold | memory, `signoff run` |
| comparator decision before the capturing CLK edge | 7.4 ns at 1 mV, 16.4 ns at 1 uV of overdrive, regeneration time constant 1.52 ns; an overdrive of 1e-72 V still resolves within the 248 ns to the edge | slow_cold | decision, `signoff sim analysis/asar8.toml decision --corner slow_cold` |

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
| PD | input | power-down, active high, asynchronous. Release it ahead of a rising CLK edge (every bench releases it half a cycle, 250 ns, ahead). |
| DATA7..DATA0 | output | code, MSB in DATA7, held for a whole conversion |
| EOC | output | high for one cycle after a new code loads. Read DATA at its falling edge. |

The first valid code after PD is released arrives with the 15th rising CLK edge. A conversion then completes every ten cycles. The sample is taken on the rising edge that ends the sample phase, two cycles after EOC rises.

## Use

You need the tools listed below, the kit at `$PDK_ROOT` (`/opt/pdk` by default) and the OpenROAD flow scripts at `$FLOW_HOME` (`/opt/orfs/flow` by default). Build the logic, place and route it, type out the netlists and the array, then run one conversion bench at the typical corner:

```
make all
signoff sim signoff/asar8.toml convert --corner tt
```

Run the unit tests and the whole sign-off, then list the open items:

```
make test
```

`make tables` rebuilds the gm/ID, delay and on-resistance tables in `tables/` from ngspice sweeps. `make layout` draws the core into `build/gds/core.gds` and `make flow` runs the kit's OpenROAD flow on the logic into `build/flow` (both part of `make all`; `spice/sar_logic.spice` is typed out from the routed netlist and committed). `make plot` redraws `doc/core_layout.png` and `doc/logic_layout.png` with KLayout's Python, and `make datasheet-plots` remakes the datasheet's other plots from nominal runs at tt. Each bench in `benches/` is a plain ngspice deck named after its row, and `signoff sim` runs it at any corner of `signoff/asar8.limits.toml`. The code capture in `meas/capture.py` reads the outputs that the convert, wake, run and hold benches write.

Two configurations outside `signoff/` include `signoff/asar8.toml` and are never run by CI. `crossings/asar8.toml` adds four corners at the crossings of the supply and temperature range; `make -j2 crossings` runs every block's short bench and convert there, and the budgets at the signoff corners, and writes `doc/crossings.rst` from the logs. `analysis/asar8.toml` holds the decision bench (delay against overdrive) and the offset-source bench behind `doc/mismatch.rst`, which needs `--schematic`.

## CPU time

Each bench was run once with `signoff sim ... -j 1`, six at a time on 8 cores, at the corners where it is judged, and the user time was taken with `/usr/bin/time`. The core is extracted in every run. The budget is the plan's.

| Bench | CPU time | Budget |
|---|---|---|
| convert | 53 s at tt, 54 s at slow_cold, 51 s at fast_hot | 3 min |
| wake | 40 s at every corner | 1 min |
| sleep | 55 s at fast_hot | 1 min |
| run | 249 s at tt | 2 min |
| hold | 189 s at tt, 173 s at fast_hot | |
| match | 3 s a sample | 10 s |
| memory | 11 s at slow_cold and at fast_hot | |
| dac_settle | 11 s | |
| dac_levels | 6 s | |
| dac_weight | 7 s | |
| switch_ron | 5 s | |
| switch_leak | 10 s | |
| core_headroom | 1.4 s | |
| digitize | 15.5 s a sample, block runs and model | |
| ramp | 19 s a sample, block runs and model | |
| agree | 61 s at slow_cold, block runs, model and transistor convert | |
| logic | 1.7 s | |
| gates | 1.7 s | |
| flow (figures from the routed design) | 2.6 s | |
| `make flow` (the OpenROAD flow itself) | 96 s, 82 s of wall time | |

The run bench took 452 s at tt and 562 s at fast_hot when it averaged power over four conversions and also checked comp hold and codes. The hold check now has a bench of its own (hold, two conversions, at tt and fast_hot), and run averages power over two whole conversions after the first code at tt alone, where the two conversions' own averages agree to 0.04 %. Neither row is eased: comp_hold still takes the shortest hold over every rising CLK edge of both conversions, and run_codes the worst code of both. run still misses the plan's 2 minutes: with the routed logic as kit cells the netlist carries 1,274 more transistors in 100 cells (1,146 in 90 with the earlier Yosys netlist, when run took 206 s), about 40 s goes to expanding the kit's model cards before the transient starts, and the bench needs a fine time step across each clock edge (`doc/failures/run_timestep.rst`). No single run takes over 4.5 minutes. `signoff run signoff/asar8.toml` took 7.1 minutes of wall time (35 CPU-minutes, 61 s of wall time for the three planted faults) and `signoff run signoff/core.toml` 26 s, on 8 cores. The whole CI (`.ci/run` on a clean clone with an empty HOME, packages already installed) took 10.1 minutes of wall time on 8 cores, 606 s of it from `make all` to the end of `make test`, of which the OpenROAD flow took 104 s; its CPU time was not taken.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45, with `d_cosim` | every bench |
| Icarus Verilog 13 | the logic inside `d_cosim`, the real-number model, the logic bench and the gate-level run |
| OpenROAD flow scripts (`$FLOW_HOME`), with OpenROAD, OpenSTA and Yosys with `read_slang` | synthesis, placement and routing of the logic on sky130_fd_sc_hd, and its timing |
| Magic, netgen and KLayout | DRC, LVS and extraction of the core, run by `signoff` |
| Python 3.11 with numpy, scipy, matplotlib, pytest and gdstk | sizing tables, netlist scripts, the core's layout, code capture, SNDR and DNL, the datasheet's plots, and their tests |
| KLayout's Python (`$PYTHON_EXE`) | the layout plots |
| `signoff` | the project's sign-off |

`signoff run signoff/asar8.toml` and `signoff run signoff/core.toml` judge every row. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. Both configurations end SIGNOFF PASS at this revision. `signoff/pending` still lists the stretch row match_stretch, which gates nothing and is missed after three recorded attempts (`doc/mismatch.rst`).

## Documents

`doc/datasheet.rst` is the datasheet, for whoever puts the macro on a chip. `doc/model.rst` gives the real-number model's equations, its block runs and its figures, and `doc/logic.rst` the logic bench, the flow, its timing and the gate-level run. `doc/design_review.rst` keeps the faults found in the plan and in the first cut, their fixes and the bench that shows each. `doc/crossings.rst` (generated by `make crossings`) keeps every figure at the crossings of the supply and temperature range. `doc/mismatch.rst` breaks the offset into its sources and records the three attempts at the stretch row. `doc/extracted.rst` sets the extracted core's figures beside the schematic's. `doc/failures/` keeps a short note on each design failure met so far, with its cause and fix.
