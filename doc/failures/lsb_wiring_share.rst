Wiring share of the LSB capacitors on Y
=======================================

The first drawn `lsb_array` gave its half-unit and quarter-unit capacitors the array unit's mesh (0.8 um of met4 over the centre in both directions) and skirts (met2 reaching half a gap beyond every side), with MIM sides of 4.625 and 3.225 um, exactly half and a quarter of the unit in the kit's model at tt. Its extraction (`signoff extract signoff/lsb_array.toml lsb_array`) gave 2.01 fF of top-to-bottom wiring on the half plate and 1.37 fF on the quarter plate, against the 1.40 and 0.70 fF that half and a quarter of the array unit's 2.79 fF would be. Most of it is fringe at the capacitor's edge, which grows with the perimeter and not with the area, so a smaller capacitor carries a larger share. A 0.3 um mesh still left 1.19 fF on the quarter plate, and with no skirt beyond the plate 0.97 fF.

The mesh width, the skirts and the mesh arms are now the unit's scaled by each capacitor's side against the unit's, which gives 1.76 and 1.07 fF. With sides of 4.625 and 3.225 um the weights in `lsb_weight` at tt were 0.5011 and 0.2524 of the DAC2 unit step. The sides are therefore 4.62 and 3.21 um, so that MIM and wiring together make half and a quarter of the unit's step at tt (0.5000 and 0.2502). The 0.36 fF of wiring that each carries over its share of the unit's moves with the MIM's corners by no more than 0.001 of a unit step. The larger spread over the corners comes from the MIM's edge growth `sw_cap_mim_dw`, which weighs more on a small square than on the unit (0.4949 and 0.2440 at fast_hot, 0.5051 and 0.2565 at slow_cold).
