Sampling flop decisions that depend on the one before
=====================================================

The first seeded sweep of the sampling flop stepped the feedback through a coarse and then a fine set of offsets, in the order that alternates the sides of the reference edge. Its offsets fell on a few values only (-0.25, 0.8 and 2.8 ps at tt over 20 seeds), and a seed's offset moved by 2 ps when the coarse and fine sets changed, with the flop itself unchanged.

The nominal flop was then run with every measured decision placed right after one of known sign, its feedback 20 ps early or 20 ps late (``tt_0p70v_25c``, one deck, 1 ps step). After an early decision it flipped between +2.0 and +2.5 ps, and after a late one between 0 and +0.5 ps. The same run gave the same decisions at 0.25 ps and 2 ps steps, and with the decisions 0.3, 0.4, 0.5 and 1 ns apart. At ``ss_0p665v_125c`` it still read early at +3.0 ps after an early decision, and flipped between 0 and +0.5 ps after a late one. The flop therefore holds a band of 2 to 3 ps in which it repeats its last decision. The circuit's cause was not traced.

The sampler's own bench finds one flip by bisection with every step started from the operating point, so the state before its decision is that of the operating point and not of a previous decision. A sweep whose decisions depend on the order of its offsets gives no offset at all.

The flop offset run now places a conditioning decision of known sign before each measured one and finds both flips of every seed by bisection. A seed's offset is the midpoint of its two flips, and the mean distance between them is printed as ``flop_hysteresis_ps``.
