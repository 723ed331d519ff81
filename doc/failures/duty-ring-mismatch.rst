Duty: threshold mismatch in the ring's legs, starve devices and tap
===================================================================

The first duty run at tt (``signoff sim signoff/tayra.toml duty --corner tt_0p70v_25c``, schematic, ten seeds) read 47.94 to 52.94 % at the buffer output. That is inside the specification's 47 to 53 %, but the sigma over the seeds was 1.6 %, where the architecture's budget allows 1.25 % at 3 sigma for all mismatch. The duty at the oscillator's own output moved with it, and the buffer added little.

The bench's device-group run (``TAYRA_DUTY_GROUPS=1``, same corner and seeds, 3.2 GHz) keeps each seed's offsets on one group of devices at a time. It was run on that oscillator and again on the resized one:

.. list-table:: duty sigma over ten seeds by device group, tt, 3.2 GHz
   :header-rows: 1

   * - Group
     - Devices
     - First oscillator (%)
     - Resized oscillator (%)
   * - bias
     - control diode, base mirror, clamp and the ring legs ``Nnleg``, ``Nnpleg``, ``Nppleg``
     - 0.94
     - 0.50
   * - tap
     - ``Nptap``, ``Nntap``, ``Npout``, ``Nnout``
     - 0.47
     - 0.47
   * - starve
     - the six starve devices
     - 0.45
     - 0.25
   * - ring
     - the six ring inverter devices
     - 0.08
     - 0.10
   * - buffer
     - the four devices of ``outbuf``
     - 0.07
     - 0.07
   * - band
     - the band switches
     - 0.00
     - 0.00

A starved ring sets each edge's slew from its starve current, so any error in the ratio of pull-up to pull-down current moves the duty at every ring node, and the tap passes it on. That ratio is set by the nmos leg diode, the pmos leg and its mirror, and then by the starve devices. The first oscillator had 25 to 28 fins at 40 nm in the legs, a threshold sigma of about 4 mV each. The budget gave mismatch to the buffer alone.

The resized oscillator has about twice the leg fins (47, 52 and 56) and twice the starve fins, and widens the tap's first stage to 20 and 18 fins for a 15 mV 3-sigma trip offset. The bias and starve groups fell as expected, but the tap did not. On the resized oscillator as it stood before its last change to the base mirror and nmos leg, runs of the same 3.2 GHz deck with the offsets on the tap's first stage alone (``Nptap``, ``Nntap``) and on its second stage alone gave 0.47 % and 0.08 %. The first stage reads the ring node, whose edges are slow, so its trip offset moves both crossings by far more than the same offset would at the buffer. In trial netlists at tt with that stage at twice and four times its fins (40 and 36, 80 and 72), its share fell to 0.34 and 0.23 %, and the bands moved down by about 1 %.

The output buffer needs no change, since its own share is 0.07 % sigma.
