The run benches ran out of their time-out on a slower host
==========================================================

`.ci/run` on a clean clone with an empty HOME, on a host that runs the same decks 1.4 to 1.6 times
slower than the one behind the README's CPU table, failed the rows run of ``signoff/asar8.toml``
and run10 of ``signoff/asar10.toml``: at tt ngspice had not finished either deck within the bench's
10 minutes. With no figure from the baseline run, asar8's three planted faults could not be judged
either. Every other row of the two configurations, and the six other configurations, passed. The
run took 48.6 minutes of wall time and 230 CPU-minutes (user) on 8 cores.

The cause is the time-out, not the circuit. The decks, with every leaf and kit cell extracted from
its layout, were then run on the idle host with ``signoff sim ... -j 1``, run alone and then run10
and hold side by side:

* ``run`` at tt: 10.1 minutes (598 s of CPU), 31.26 uW, against 381 s in the README's table;
* ``run10`` at tt: 13.9 minutes (824 s of CPU), 32.99 uW, against 590 s in the table;
* ``hold`` at fast_hot: 7.1 minutes (421 s of CPU), comp held 2.63 ns, against 289 s in the table.

Each gave the figures of its earlier runs. The first two do not fit in 10 minutes even with at most
one other run beside them, and hold fits with little margin, while ``signoff run`` runs up to one
deck per core, which slows each of them further. The 10-minute time-out had been set with less than
a factor of two over the benches' own times on the faster host.

The fix is in the benches' time-outs alone: ``minutes`` is 20 for run and hold and 30 for run10.
No deck, limit, row or figure changes. The plan's CPU budgets for one run stay missed as the
README's CPU table records them.
