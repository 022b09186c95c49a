A 16x clock load cell in the 10-bit logic
=========================================

The first run of the 10-bit flow (``flow/config10.mk`` with the asar8 settings) ended with a sky130_fd_sc_hd__bufinv_16 on a leaf of the clock tree, its output open. Clock tree synthesis places such a dummy load to balance the leaf nets, and the asar8 buffer list does not cover it. It adds nothing to the function but would be simulated transistor by transistor in the 10-bit converter benches.

The 10-bit configuration now passes the stock flow's CTS arguments with ``-dont_use_dummy_load`` and the asar8 buffer list. The asar8 configuration is unchanged (its tree has a clkinvlp_4 dummy load), so that its routed block stays as signed off.
