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

Three short runs of the oscillator on its own bias and DAC, loaded by the divider, sampler and buffer, give the control current at codes 0, 512 and 1023 at the corner, each from its own operating point. A code step within one run would leave ``ctl`` settling for well over a nanosecond. The ring is given no start state in these runs, since the control current does not depend on it and the start state stopped the operating point at one crossing. The run at mid code also gives the base current into ``i_base`` and the base mirror's share of the control current. A band run then places one oscillator for each band on the mid-code currents, driven as in the oscillator bench by a current into ``i_base`` and a sink on ``ctl``, and reads the frequency of every band.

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

The mismatch of the oscillator's mirrors moves each seeded copy's frequency, by as much as 19 % in the runs below, and the printed range of seeded frequencies shows how far. The loop would take that up with the band and the DAC. The bench reads each copy at the frequency it runs at, since the seed-free duty moves by 0.12 % or less from one point to the next within a corner, across bands and currents far wider apart than the seeds.

Ten seeds give the spread over ten draws, not a 3-sigma bound. The bench therefore also prints ``duty_sigma_pct``, the largest sample sigma of the seeds over the three points, and ``duty_3sigma_min_pct`` and ``duty_3sigma_max_pct``, the least and greatest over the three points of the seed-free duty less and plus three times that point's sigma. These are for comparison with the budget and are not the row's figures.

Device groups
~~~~~~~~~~~~~

With ``TAYRA_DUTY_GROUPS=1`` (or ``--groups``) the bench runs only the 3.2 GHz point, once for each group of devices, with each seed's offsets kept on that group alone. Every device keeps the offset it has in the whole run. The bench then prints ``sigma_GROUP_pct`` and ``spread_GROUP_pct`` and no row figures, so it is a design aid outside CI.

Results
-------

Each corner was run with ``signoff sim signoff/tayra.toml duty --corner CORNER`` on the schematics, two corners side by side on two cores. Every figure below comes from those runs.

.. list-table:: duty at each point (schematic, ten seeds)
   :header-rows: 1

   * - Corner
     - Point (GHz)
     - Band, code
     - Reached (GHz)
     - Seed-free duty (%)
     - Seeded duty (%)
     - Seeded frequencies (GHz)
   * - tt
     - 2.4
     - 1, 521
     - 2.3999
     - 50.165
     - 49.320 to 50.787
     - 2.329 to 2.738
   * - tt
     - 3.2
     - 9, 481
     - 3.1984
     - 50.219
     - 49.325 to 50.857
     - 3.099 to 3.659
   * - tt
     - 4.0
     - 13, 537
     - 3.9997
     - 50.231
     - 49.398 to 50.895
     - 3.879 to 4.560
   * - ss
     - 2.4
     - 6, 512
     - 2.3963
     - 49.804
     - 49.120 to 50.499
     - 2.338 to 2.671
   * - ss
     - 3.2
     - 12, 491
     - 3.1932
     - 49.779
     - 49.101 to 50.510
     - 3.114 to 3.561
   * - ss
     - 4.0
     - 15, 598
     - 3.9882
     - 49.701
     - 49.077 to 50.422
     - 3.897 to 4.417
   * - ff
     - 2.4
     - 0, 263
     - 2.3906
     - 50.541
     - 49.450 to 51.152
     - 2.284 to 2.851
   * - ff
     - 3.2
     - 5, 501
     - 3.1993
     - 50.549
     - 49.481 to 51.115
     - 3.080 to 3.756
   * - ff
     - 4.0
     - 11, 498
     - 3.9995
     - 50.661
     - 49.608 to 51.291
     - 3.847 to 4.700

.. list-table:: duty bench figures by corner (schematic)
   :header-rows: 1

   * - Corner
     - duty_min_pct
     - duty_max_pct
     - duty_sigma_pct
     - duty_3sigma_min_pct, duty_3sigma_max_pct
     - DAC reach at codes 0 and 1023 (%)
     - bench_s
   * - tt
     - 49.320
     - 50.895
     - 0.453
     - 48.854, 51.579
     - -25.69, +25.13
     - 244
   * - ss
     - 49.077
     - 50.510
     - 0.450
     - 48.352, 51.111
     - -22.87, +21.73
     - 228
   * - ff
     - 49.450
     - 51.291
     - 0.572
     - 48.825, 52.260
     - -26.64, +26.31
     - 263

Every seed at every corner and point lies within the specification's 47 to 53 %. Over the corners the seed-free duty lies between 49.70 and 50.66 %, inside the 1.5 % that the budget gives the ring node and the buffer over corners together. The buffer's own shift on the seed-free copy (buffer output less oscillator output) is -0.05 to -0.20 %. The divider's share is 0.11 % at most (ff, 4.0 GHz) and below 0.05 % elsewhere. Three times the seeds' sample sigma of 0.45 to 0.57 % is 1.35 to 1.72 %, already above the budget's 1.25 % for mismatch, and the oscillator carries most of it. Ten seeds give no 3-sigma bound, so ``duty_3sigma_min_pct`` and ``duty_3sigma_max_pct`` bound nothing: at tt and 3.2 GHz the device groups' sigmas below, 0.504, 0.471, 0.247, 0.096, 0.068 and 0.002 %, add in quadrature to 0.74 %, against 0.453 % for the whole run, so the whole run's sample sigma understates the sigma.

Mismatch by device group
~~~~~~~~~~~~~~~~~~~~~~~~

The device-group run at tt (``TAYRA_DUTY_GROUPS=1 signoff sim signoff/tayra.toml duty --corner tt_0p70v_25c``, schematic, 3.2 GHz) gives the share of each group:

.. list-table:: duty sigma over ten seeds by device group (tt, 3.2 GHz, schematic)
   :header-rows: 1

   * - Group
     - Devices
     - Sigma (%)
   * - bias
     - control diode, base mirror, clamp, ring legs
     - 0.504
   * - tap
     - ``Nptap``, ``Nntap``, ``Npout``, ``Nnout`` of ``vco``
     - 0.471
   * - starve
     - the six starve devices
     - 0.247
   * - ring
     - the six ring inverter devices
     - 0.096
   * - buffer
     - every device of ``outbuf``
     - 0.068
   * - band
     - the band switches
     - 0.002

The legs set the ratio of the ring's pull-up to pull-down current, and the tap's first stage reads the slow ring node, so both move the duty at the oscillator's output. The buffer's share is 0.2 % at 3 sigma, well inside its 1.25 % line. The failure notes on the ring's mismatch give the trials made on the tap.

Crossings
~~~~~~~~~

The bench was also run once at each crossing of the specification's ranges, outside CI, with ``--at`` on the corner (for example ``signoff sim signoff/tayra.toml duty --corner ss_0p665v_125c --at temp=-40``), on the schematics:

.. list-table:: duty bench at the crossings (schematic, ten seeds)
   :header-rows: 1

   * - Crossing
     - duty_min_pct
     - duty_max_pct
     - duty_sigma_pct
     - duty_3sigma_min_pct, duty_3sigma_max_pct
   * - slow and cold (ss, -40 C)
     - 49.113
     - 50.803
     - 0.477
     - 48.633, 51.551
   * - fast and hot at low supply (ff, 125 C, 0.665 V)
     - 49.463
     - 51.073
     - 0.468
     - 48.840, 51.763
   * - slow transistors, fast passives (ss, rscale and cscale 0.85)
     - 48.913
     - 50.504
     - 0.459
     - 48.264, 51.096
   * - fast transistors, slow passives (ff, rscale and cscale 1.15)
     - no result
     - no result
     - no result
     - no result

At fast transistors with slow passives the control run at code 0 (the oscillator on its own bias, DAC and transconductor) found no operating point, and the bench stopped there. Gmin and source stepping failed with the tie cells' start states, without them, with the ring and divider left free, and with ideal sources in place of the tie cells, so the trouble lies in the blocks themselves. It is not traced yet.
