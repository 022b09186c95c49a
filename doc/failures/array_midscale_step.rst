Narrow mid-scale step of the drawn array
========================================

Once the array was drawn, the mid-scale step of DAC2 (the carry from 8'h80 to 8'h7F in the arrays block run, against the lower bits' sum plus one) came out narrow by 0.107, 0.094 and 0.124 LSB8 at tt, slow_cold and fast_hot (`midscale_step_lsb` of `benches/blocks/arrays.sp`, printed by `signoff sim signoff/asar8.toml ramp --samples 0`, extracted array). That is harmless at 8 bits but takes nearly the whole DNL limit at 10 bits. In the extraction (`signoff extract signoff/dac_array.toml dac_array`) each bit 7 unit carried 2.80 fF of top-to-bottom wiring coupling on top of its MIM, against 2.87 to 2.97 fF for the others. Because this coupling does not move with the MIM corner, the error in LSB grows where the unit is smallest.

An extraction of a copy with every bottom plate on its own net showed where it came from. An inner full row carried 45.9 fF, but rows 0 and 15 together with the fence carried 82.6 fF, 9.2 fF short of two inner rows. The mesh columns ended at the centres of the outer rows' units and the mesh rows 1.9 um inside the outer columns' edges, so the units on the outer rows saw half a column less mesh over their plates than the others. Rows 0 and 15 are both bit 7, so only that group lost coupling. The fence, which is on bit 7, made up only part of it.

The mesh rows now run over their end units to the capm edges, so every row has the same mesh. The columns stop 1.55 um inside the outer edge over rows 0 and 15 (`COLUMN_END` in `layout/dac_array.py`). Run full length, they gave bit 7 about 11 fF too much, since those two rows also take the 15.5 fF that the fence couples to the top plate. The cut was set by extraction, and bit 7 now carries 374.3 fF over 128 units against 371.1 fF over the 127 others. The mid-scale step is +0.003 LSB8 at tt, slow_cold and fast_hot. The top-plate parasitic in `dac_weight` fell by 0.16 fF to 73.53 fF at tt, so the termination grew from 1.02 to 1.05 um and the gain error stayed within 0.001 % of its former value at each corner. The outline, the ports and the pin layers did not change.
