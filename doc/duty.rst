Output duty cycle
=================

The output clock ``clk_out`` is the oscillator's output (``out`` of ``vco``, after the two inverters of the ring tap) through the output buffer ``outbuf`` into the PHY clock load of 30 fF times ``cscale``. The specification's row holds the duty cycle between 47 and 53 % at every corner, untrimmed and with mismatch. The architecture (Budgets, duty line) splits the 3 % either way into the ring node (0.75 %), the buffer over corners (0.75 %) and the buffer's mismatch at 3 sigma (1.25 %).

Output buffer
-------------

.. list-table:: outbuf ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V supply and ground
   * - ``in``
     - input
     - oscillator output
   * - ``out``
     - output
     - ``clk_out`` into the PHY clock load

.. list-table:: outbuf devices (lvt, 20 nm)
   :header-rows: 1

   * - Stage
     - PMOS fins
     - NMOS fins
     - Sizing
   * - input
     - 20
     - 18
     - threshold sigma near 5 mV, so a 3-sigma trip offset near 15 mV
   * - output
     - 70
     - 68
     - fanout of about 4 into the 30 fF load, equal edges

The buffer's own mismatch is small against the oscillator's (see the device groups below), so the sizes are kept.

Duty bench
----------

``python3 -m tayra.bench duty`` is the command bench ``duty`` of the sign-off configuration. It runs once a corner on one core, includes the corner's header and netlist, and prints ``duty_min_pct`` and ``duty_max_pct`` over every seed and frequency, with ``seeds`` and ``bench_s``. It exits non-zero when a simulation fails or a figure cannot be read.

Operating points
~~~~~~~~~~~~~~~~

Three short runs of the oscillator on its own bias and DAC, loaded by the divider, sampler and buffer, give the control current at codes 0, 512 and 1023 at the corner, each from its own operating point. A code step within one run would leave ``ctl`` settling for well over a nanosecond. The run at mid code also gives the base current into ``i_base`` and the base mirror's share of the control current. A band run then places one oscillator for each band on the mid-code currents, driven as in the oscillator bench by a current into ``i_base`` and a sink on ``ctl``, and reads the frequency of every band.

For each of 2.4, 3.2 and 4.0 GHz the band nearest at mid code is taken, and the control current is scaled by the target over that band's frequency. The bench fails when the scaled current lies beyond what the DAC reaches at code 0 or 1023. It prints the frequency that each point reaches (``f_2p4_ghz``, ``f_3p2_ghz``, ``f_4_ghz``) and the DAC code that the current corresponds to (``code_2p4`` and so on), read off straight lines from mid code to either end.

Duty decks
~~~~~~~~~~

Each point has one deck with twelve oscillators on the same stimulus currents, each with its own buffer and load:

.. list-table:: oscillators of a duty deck
   :header-rows: 1

   * - Copy
     - Cells
     - Loads on the oscillator output
   * - ``loaded``
     - ``vco`` and ``outbuf`` without mismatch
     - buffer, and the divider at N = 6, 8 or 10 for 2.4, 3.2 and 4.0 GHz
   * - ``nominal``
     - ``vco`` and ``outbuf`` without mismatch
     - buffer
   * - ``seed1`` to ``seed10``
     - seeded copies ``vco_seedK`` and ``outbuf_seedK``
     - buffer

The seeded copies carry no divider, because twelve dividers would take the bench past its five minutes a corner. The divider's share of the duty, ``loaded`` less ``nominal``, is added to every seed and printed as ``divider_share_*_pct``. The sampler and the PFD hang on the divider's output and are left out.

The duty is the high time over the period at half the supply, summed over six whole cycles after five settling cycles from the start. A run of periods that differ by more than 20 % is refused. The maximum time step is 4 ps. On the first circuits at tt and 3.2 GHz, with two seeds, it read duties within 0.02 % of a 1 ps run.

Mismatch
~~~~~~~~

ASAP7 has no mismatch models, so every seeded device gets a threshold offset through the BSIM-CMG instance parameter ``delvtrand``, drawn from a normal distribution with a sigma of 30 mV / sqrt(nfin L / 20 nm) (the architecture, Budgets). ``tayra.mismatch.with_mismatch`` makes the renamed copy of a cell and draws the offsets with ``numpy.random.default_rng(seed)`` in the device order of the cell. In a one-device deck on this machine, ``delvtrand=0.03`` gave the drain current of a gate drive 30 mV larger, for NMOS and PMOS alike, so a positive offset lowers the threshold magnitude. The sign does not matter for a draw centred on zero.

.. list-table:: what carries mismatch
   :header-rows: 1

   * - Part
     - Mismatch
   * - ``vco``, every device: control diode, base mirror, clamp, ring legs, starve devices, ring inverters, band switches and the output tap
     - seeded
   * - ``outbuf``, every device
     - seeded
   * - divider (``loaded`` copy only)
     - none
   * - bias, DAC and transconductor
     - none, replaced in the duty decks by the stimulus currents

The mismatch of the oscillator's mirrors moves each seeded copy's frequency by several percent, and the printed range of seeded frequencies shows how far. The loop would take that up with the band and the DAC. The bench reads each copy at the frequency it runs at, since the seed-free duty moves by 0.1 % or less from one point to the next within a corner, across bands and currents far wider apart than the seeds.

Ten seeds give the spread over ten draws, not a 3-sigma bound. The bench therefore also prints ``duty_sigma_pct``, the largest sample sigma of the seeds over the three points, and ``duty_3sigma_min_pct`` and ``duty_3sigma_max_pct``, the least and greatest over the three points of the seed-free duty less and plus three times that point's sigma. These are for comparison with the budget and are not the row's figures.

Device groups
~~~~~~~~~~~~~

With ``TAYRA_DUTY_GROUPS=1`` (or ``--groups``) the bench runs only the 3.2 GHz point, once for each group of devices, with each seed's offsets kept on that group alone. Every device keeps the offset it has in the whole run. The bench then prints ``sigma_GROUP_pct`` and ``spread_GROUP_pct`` and no row figures, so it is a design aid outside CI.
