Top-plate fringe to the substrate in the drawn array
====================================================

The first drawn array ran one 0.4 um met4 strip over the unit centres of each row, joined them with a spine over the last column, and kept the bottom-plate buses in met2 under the plates. It passed DRC and LVS, but its extracted top plate had 30.3 fF to vss (`signoff extract signoff/dac_array.toml dac_array`), against about 4 fF that the termination can afford on top of the core and the switch. The termination can only make up for a top-plate parasitic below one unit, and at fast_hot only 9 fF of room was left.

Extractions of variants with parts of the top plate taken out showed where it came from. Magic sends the fringe of a met4 edge to the substrate wherever no other met4 lies within its 8 um side halo, even over a met3 plate, and the part of the fringe that falls into the 1.2 um gap between two bottom plates goes to the substrate too. Each inner row strip cost 0.83 fF, the two outer rows about 3 fF each because they faced the dummies, each crossing of a gap between two plates 0.26 fF, and the spine about 5 fF, since its edges faced only the strips that cross it. A second drawing with rows in pairs, each pair under one 3.1 um strip, gave 37.9 fF, because its strips stood 17 um apart, beyond each other's halo.

The top plate is now a met4 mesh over the unit centres, so that every edge faces another one 7.3 um away. A met4 fence on the bit 7 plate runs in the gaps around the mesh, so the mesh's outer fringe ends on a bottom plate instead of the dummies. Without the fence the mesh alone had 11.2 fF to vss, with it 3.1 fF. Every plate has met2 skirts under the gaps above and to the right of it, reaching 0.1 um under the next plate's met3. With a 0.2 um slit left open between two skirts in each gap, the mesh still had 4.2 fF more. The mesh also keeps 1.5 um off the termination's plate, which is on vss, and reaches its centre by one stub. The top plate then has 4.0 fF to vss, of which about 1.5 fF is the exit, the reset wire and the reset switch's drain stack, where the wires pass between two dummies.
