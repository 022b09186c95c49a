# Pin sides
# As in pins.tcl: DAC2's plate drives low on the left, comp and latch at the top,
# the macro's own pins and sample at the bottom. The two Y plates of lsb_array
# sit beside the reference array, so their drives leave low on the right with
# reset_ref.

# DAC2's plate drives, below the arrays' bottom edge
set_io_pin_constraint -pin_names {ref_on[9] ref_on[8] ref_on[7] ref_on[6] ref_on[5] ref_on[4] ref_on[3] ref_on[2] gnd[9] gnd[8] gnd[7] gnd[6] gnd[5] gnd[4] gnd[3] gnd[2]} -region left:1-26

# Y plates and reset
set_io_pin_constraint -pin_names {ref_on[1] ref_on[0] gnd[1] gnd[0] reset_ref} -region right:1-16

# Latch clock and comparator output
set_io_pin_constraint -pin_names {latch} -region top:4-16
set_io_pin_constraint -pin_names {comp} -region top:32-44

# Macro pins and sample
set_io_pin_constraint -pin_names {clk pd res sample data[*] eoc} -region bottom:*
