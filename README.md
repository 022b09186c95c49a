# asar8

asar8 is an 8-bit, 200 kS/s successive-approximation ADC hard macro for a general-purpose microcontroller on SKY130 (sky130A, sky130_fd_pr and sky130_fd_sc_hd). It runs from a 2 MHz clock, takes ten clock cycles a conversion and truncates, so the code is floor(VIN / 3.125 mV) for VREF = 800 mV. It holds its codes from 1.62 to 1.98 V and from -40 to 125 C.

The converter is dual-DAC single-ended. DAC2 samples VIN on its top plate Z through a CMOS transmission gate, with its MSB plate at VREF. DAC1 is held at ground while sampling and then moves its MSB plate to VREF, so its top plate Y rests at VREF/2. A PMOS-input preamp with a dynamic latch compares Z and Y. Both arrays are the same binary-weighted cap_mim_m3_1 array (91 fF unit) with kit-inverter drivers at VREF and ground. A bias mirror takes its current from the IBIAS pin and is shut off by PD.

The control logic has no sequencer and no code register in the usual sense. An 8-bit shift register S, seeded with ones, takes each decision at its left end. A 3-bit counter K tracks the layer of the binary search and a flag F marks the sample phase. A small gate network decodes S, K and F into the plate drives, and an 8-bit output register holds the code, 20 flip-flops in all. The logic is SystemVerilog (`rtl/sar_logic.sv`). It runs inside the ngspice transient through `d_cosim` (Icarus), and in the run and sleep benches as its Yosys netlist on sky130_fd_sc_hd, typed out as kit-cell subcircuits.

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

This is a first cut on the schematic. Layout, the real-number model, the OpenROAD flow and the datasheet are not built yet. `signoff/pending` lists every open item with its reason.

## Results

Every figure below comes from the schematic with junction areas and estimated wire loads, from one `signoff run signoff/asar8.toml` of this revision. Each row is measured by the bench of its name, except comp_hold and run_codes (run bench), tail_headroom (core_headroom), track (switch_ron) and plate_levels (dac_levels). Model rows (digitize, ramp, agree) and the logic and flow rows are not built yet.

| Row | Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| convert_typical, convert | worst code error over the six held inputs | at most 1 | 0 | 1 | 0 |
| wake | cycles from PD release to the first valid code | at most 20 | 15 | 15 | 15 |
| sleep | supply current in power-down, clock running | at most 25 uA | | | 1.02 uA |
| run | power from VDD and VREF while converting | at most 120 uW | 27.2 uW | | |
| match | comparator offset sigma, 30 fixed-seed samples | at most 4.7 mV | 3.54 mV | 3.46 mV | 3.57 mV |
| match_stretch (stretch) | the same | at most 2 mV | missed | missed | missed |
| comp_hold | CLK pin to change of `comp`, logic as kit cells | at least 1 ns | | | 1.30 ns |
| run_codes | code error in the run bench, logic as kit cells | at most 1 | 0 | | 0 |
| tail_headroom | preamp tail VDS - VDSAT, inputs at VREF/2 | at least 50 mV | | 102.7 mV | |
| dac_settle | top plate to 0.1 LSB after the MSB step | at most 200 ns | | 73 ns | |
| track | tracking error after 1 us from 1 kOhm | at most 0.1 LSB | | 0.019 LSB | |
| plate_levels | VREF current after the plates settle | at most 10 nA | 0.018 nA | | |

The six held inputs 537.790, 799.560, 617.310, 374.780, 143.500 and 1.120 mV convert to 172, 255, 197, 119, 45 and 0 at tt. The input of 537.790 mV lies 0.09 LSB above the threshold of code 172, so a code of 171 there is within the comparator's offset. Of the 27.2 uW of run power at tt, the logic draws 1.7 uW, and of the 1.02 uA of sleep current at fast_hot, the logic draws 0.69 uA. These two shares were measured once in a copy of the run and sleep benches with a meter in the logic's supply.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| VREF | input | reference, 800 mV, drives both arrays |
| VIN | input | analog input, 0 to VREF |
| IBIAS | input | 4 uA sunk from the pin by your NMOS mirror, opened in power-down |
| CLK | input | 2 MHz, 50 % duty |
| PD | input | power-down, active high, asynchronous. Release it a quarter cycle or more ahead of a rising CLK edge. |
| DATA7..DATA0 | output | code, MSB in DATA7, held for a whole conversion |
| EOC | output | high for one cycle after a new code loads. Read DATA at its falling edge. |

The first valid code after PD is released arrives with the 15th rising CLK edge. A conversion then completes every ten cycles. The sample is taken on the rising edge that ends the sample phase, two cycles after EOC rises.

## Use

You need the tools listed below and the kit at `$PDK_ROOT` (`/opt/pdk` by default). Build the logic, the netlists and the array, then run one conversion bench at the typical corner:

```
make all
signoff sim signoff/asar8.toml convert --corner tt
```

Run the unit tests and the whole sign-off, then list the open items:

```
make test
```

`make tables` rebuilds the gm/ID, delay and on-resistance tables in `tables/` from ngspice sweeps. Each bench in `benches/` is a plain ngspice deck named after its row, and `signoff sim` runs it at any corner of `signoff/asar8.limits.toml`. The code capture in `meas/capture.py` reads the outputs that the convert, wake and run benches write.

## CPU time

Each bench was run once at tt with `signoff sim` on one thread, and the user time was taken with `/usr/bin/time`. The budget is the plan's.

| Bench | CPU time | Budget |
|---|---|---|
| convert | 28 s | 3 min |
| wake | 62 s | 1 min |
| sleep | 86 s | 1 min |
| run | 452 s (562 s at fast_hot) | 2 min |
| match | 1.1 s a sample | 10 s |
| dac_settle | 8 s | |
| dac_levels | 8 s | |
| dac_weight | 4 s | |
| switch_ron | 5 s | |
| switch_leak | 5 s | |
| core_headroom | 2 s | |

run and sleep miss their budgets. With the logic as kit cells the netlist carries 1,146 more transistors in 90 cells, and about 40 s goes to expanding the kit's model cards before the transient starts. The run bench also needs a fine time step across each clock edge (`doc/failures/run_timestep.rst`). The whole `signoff run` took 10 minutes (550 s for the rows, 47 s for the planted fault) on 8 cores.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45, with `d_cosim` | every bench |
| Icarus Verilog 13 | the logic inside `d_cosim` |
| Yosys with `read_slang` | synthesis of the logic onto sky130_fd_sc_hd |
| Python 3.11 with numpy, scipy and pytest | sizing tables, netlist scripts, code capture and its tests |
| `signoff` | the project's sign-off |

`signoff run signoff/asar8.toml` judges every row. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, as it is for this first cut.

## Documents

`doc/design_review.rst` keeps the faults found in the plan, their fixes and the bench that shows each. `doc/failures/` keeps a short note on each design failure met so far, with its cause and fix.
