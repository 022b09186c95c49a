The agree benches lost the logic in a checkout whose path has capitals
======================================================================

`.ci/run` on a clean clone in a folder named with a capital letter failed the row agree10. At slow_cold and fast_hot the transistor converter gave 0 codes of 6, and at tt the command did not finish in its 10 minutes. The convert10 log opens with `.../build/logic/sar_logic10.vvp: Unable to open input file`, with the folder's name in lower case, and d_cosim then warns that its input and output counts are 4/0 and 34/0. So the transient ran with no logic in it.

The cause is how ngspice reads a deck: it lowercases the deck's strings, and the path in a `d_cosim` model's `sim_args` is one of them. For the benches whose decks `signoff` writes, such as convert10, `signoff` copies the image into the run folder under a lowercase name, so those benches passed. The agree benches are the project's own command, and `meas/model.py` writes their convert deck itself, with `$ROOT` resolved to the absolute path of the checkout. Every earlier run was in a folder whose path is all lower case, so it passed. In the same CI run the asar8 row agree failed in the same way.

The fix is in `meas/model.py`. It copies each d_cosim image into the run folder under a lowercase name and names it there relative to the deck, as `signoff` does for its own benches. A missing image now stops the bench with an error before ngspice runs.
