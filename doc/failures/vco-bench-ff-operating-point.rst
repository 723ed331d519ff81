Oscillator block bench at ff
============================

On the committed oscillator, the vco block bench (``signoff sim signoff/tayra.toml vco --corner ff_0p735v_m40c``, schematic, commit 48356e1) finds no operating point at 0.15 fF. It fails at 0.3 fF too. Dynamic gmin stepping, true gmin stepping and source stepping each fail, and every node of the deck, the supply's among them, reads nan. Adding ``.options itl1=5000 itl6=200`` to a copy of the deck did not change this.

The same bench ran at ff with 0.3 fF on the oscillator of jitter attempt 3, whose ring bias leg carried twice the current. The range, duty and loop benches run the committed oscillator at ff with their own start states, and all three reach their operating points. No row uses the block bench, and the sign-off does not run it, so no figure depends on it.

The cause is not traced, and the deck is not mended. ``signoff/pending`` lists it as ``vco_block_bench_ff``.
