# asar8 control logic constraints

# Clock
set clk_period 500.0
create_clock -name clk -period $clk_period [get_ports clk]

# Derate cells and nets by 5% early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The microcontroller drives clk and pd, the comparator's output inverter drives comp.
# Every output sees a few kit inverters and its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk pd}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports comp]
set_load 0.010 [all_outputs]

# Every delay below counts from an edge of clk at the macro's own pin, where the
# converter benches measure, so the clock tree's insertion gets no credit.

# Comparator decision
# comp can change no sooner than the hold that the converter measures at the pins
# with this routed netlist and the extracted core, 1.95 ns at fast_hot (comp_hold
# in the hold bench). The latch fires at the falling edge and decides within
# 200 ns, so comp settles 450 ns after the rising edge at the latest.
set_input_delay -clock clk -min 1.95 [get_ports comp]
set_input_delay -clock clk -max 450.0 [get_ports comp]

# Power-down release
# The microcontroller releases pd from its falling-edge register, so pd settles
# within 125 ns of the falling edge, a setup of 125 ns to the next rising edge.
# Its assertion is asynchronous and is not timed.
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports pd]
set_input_delay -clock clk -clock_fall -max 125.0 [get_ports pd]

# Resolution
# asar10's microcontroller sets res from a falling-edge register as it does pd,
# and the logic reads it at the rising edge that starts a conversion, so res
# takes pd's delays. asar8's logic has no res port.
set res_port [get_ports -quiet res]
if {[llength $res_port] > 0} {
    set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $res_port
    set_input_delay -clock clk -clock_fall -min 0.0 $res_port
    set_input_delay -clock clk -clock_fall -max 125.0 $res_port
}

# Analog outputs
# The arrays settle within 200 ns ahead of the latch's evaluation at the falling
# edge, so plate drives, sample and reset_ref must reach the pins within 50 ns of
# the rising edge. Nothing in the analog blocks samples them at the edge.
set analog_outputs [get_ports {sample reset_ref ref_on[*] gnd[*]}]
set_output_delay -clock clk -max [expr {$clk_period - 50.0}] $analog_outputs
set_output_delay -clock clk -min 0.0 $analog_outputs

# Latch clock
# latch follows both edges of clk through one gate, so a bound from each
# launching edge takes the place of an output delay, which would time one of
# the two edges against the wrong one. latch must settle within 50 ns of
# either edge. The converter's own delay cells set its hold on comp.
set_max_delay 50.0 -to [get_ports latch]
set_min_delay 0.0 -to [get_ports latch]

# Microcontroller outputs
# The microcontroller captures data and eoc at a rising edge and needs them 20 ns
# ahead of it. Its capture clock is no later than clk at this macro's pin, so
# the hold requirement is zero.
set mcu_outputs [get_ports {data[*] eoc}]
set_output_delay -clock clk -max 20.0 $mcu_outputs
set_output_delay -clock clk -min 0.0 $mcu_outputs
