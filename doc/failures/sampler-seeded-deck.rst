Seeded flops in one deck
========================

The first flop offset run held every seed's flop, each with its own reference and feedback buffers, in one deck. With 20 seeds at tt and a 4 ps step the run stopped with "timestep too small" on one flop's q at 2.06 ns. At ``ff_0p735v_m40c`` with 16 seeds and a 2 ps step the operating point failed, with NaN on every node after gmin and source stepping, although each seed alone found its operating point. One seed alone at ff then stopped with "timestep too small" at a 2 ps and a 3 ps step, and ran through at 1 and 1.5 ps.

Each seed now runs in a deck of its own at a 1 ps step, as the sampler's own bench does. A deck of one flop also takes fewer steps than its share of a deck of many, because the feedback edges of the other seeds no longer fall in its time steps, so the 16 seeds over five rounds of bisection took 132 to 172 s a corner on one core at a load of about 7 on 8 cores, and 221 to 304 s at a load of 9 to 11.
