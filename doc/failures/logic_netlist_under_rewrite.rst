The 8-bit netlist moved under an equivalent rewrite
===================================================

The first cut of the width parameter wrote one sequencer and one decode for every width, with the mode flag tied to 1 at 8 bits. It gave the same behaviour at 8 bits (the logic bench at 8 bits: 287 conversions, 0 failures), but synthesis of the 8-bit logic gave 100 cells after Yosys and 108 after the flow instead of 95 and 101, so the routed block inside the drawn asar8 macro would have changed. Runs of the synthesis step alone on copies of the RTL showed that even a wire tied to a constant and never read changes the result, because Yosys names its intermediate cells with a running count and ABC's mapping follows the order of those names.

The 8-bit sequencer and decode are now a generate branch of their own, written as they were signed off, and the 10-bit logic is the other branch, so the 8-bit elaboration holds the same cells under the same names. The synthesised netlist of the 8-bit logic is then identical to the earlier one, line for line, and so are the routed netlist and DEF of ``make flow``.
