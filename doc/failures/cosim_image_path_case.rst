The agree benches lost the logic in a checkout whose path has capitals
======================================================================

`.ci/run` on a clean clone in a folder named with a capital letter failed the row agree10. At slow_cold and fast_hot the transistor converter gave 0 codes of 6, and at tt the command did not finish in its 10 minutes. The convert10 log opens with `.../build/logic/sar_logic10.vvp: Unable to open input file`, with the folder's name in lower case, and d_cosim then warns that its input and output counts are 4/0 and 34/0. So the transient ran with no logic in it.

The cause is how ngspice reads a deck: it lowercases the deck's strings, and the path in a `d_cosim` model's `sim_args` is one of them. `meas/model.py` writes the convert deck for the agree benches with `$ROOT` resolved to the absolute path of the checkout. It runs at the signoff corners through `signoff`, which copies the image itself under a lowercase name for the benches that it runs. In `/work/main` the path is all lower case, so every earlier run passed. The asar8 row agree reads the same code and fails the same way.

The fix is in `meas/model.py`. It copies each d_cosim image into the run folder under a lowercase name and names it there relative to the deck, as `signoff` does for its own benches. A missing image now stops the bench with an error before ngspice runs.
