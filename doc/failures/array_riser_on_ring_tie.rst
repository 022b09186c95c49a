Driver riser on the dummy ring's vss tie
========================================

The first LVS of the array (`signoff run signoff/dac_array.toml --only drc,lvs`) found 8 groups of cap_mim_m3_1 in the layout against 9 in the schematic, and the bit 3 plate merged with vss. The bit 3 driver's plate riser ran in met2 through the pad of the via stack that ties the dummy ring to the vss track under the bottom dummy row. The risers were stepped clear of the bottom-plate lines that come down from the array, but not of that tie.

The tie's position is now in the list that each riser steps clear of, and the script checks every riser against the lines and the tie before it writes the GDS. LVS then matched 393 devices and 21 ports.
