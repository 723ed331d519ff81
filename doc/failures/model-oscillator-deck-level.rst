Oscillator decks off the core's level
=====================================

The oscillator decks that set the model (``Runs.bands``, ``Runs.code_points`` and ``Runs.at_temperature``) read the ring 2 to 4 MHz away from the whole core with the pump off. This was traced by runs at tt on band 8, at codes 256, 567 and 768, on the schematics with a 4 ps maximum step (``/tmp/level``), and every figure here comes from them. No load difference mattered. The wires, the code buffers, the reference and early buffers, the PFD, ``srfilt`` into ``gmprop`` and the enable each moved the ring by 0.1 MHz or less. Three differences in how the decks were simulated did:

- Integration. The decks used the header's trapezoidal rule, and the loop bench's core uses gear. Gear in place of the trapezoidal rule moved the ring by -2.8, -4.8 and -6.3 MHz at codes 256, 567 and 768.
- Step control. Any event-driven (XSPICE) instance, such as the integrator's ``adc_bridge``, makes ngspice take shorter steps after each edge. The share of full 4 ps steps fell from 0.93 to 0.66, and the ring rose by 1.9 to 2.0 MHz at code 567. At a fixed 1 ps step the effect vanishes (core 3200.3 MHz, deck 3200.4 MHz).
- Code start. The core's code comes from the integrator's bridges, which hold code 0 at the operating point and the start code from about 25 ps. That step charges the DAC's gate filter (200 kOhm, 10 pF) and moves the control current by +0.03, +0.145 and +0.278 uA at codes 256, 567 and 768 (+0.2, +0.9 and +1.6 MHz) for microseconds.

Fix, in ``tayra/parameters.py``:

- Those decks integrate with gear (``gear=True``).
- The sampler's output drives an ``adc_bridge`` as the integrator's input does in the core (``core_steps=True``).
- The code holds 0 at the operating point and is set at 25 ps (``CODE_START``, ``Runs.started``, ``stepped(..., rest=0)``).
- The two wire caps that the deck added a second time, ``cw_fb`` and ``cw_vco_out``, are removed, since the divider and the oscillator already hold them.

With the fix, the deck and the core read as below.

=====  =========  =========
Code   Core, MHz  Deck, MHz
=====  =========  =========
256    2701.6     2701.6
567    3195.2     3195.2
768    3510.5     3510.4
=====  =========  =========

The same runs found the core at a 1 ps maximum step 5.1 MHz above the core at 4 ps. The agreement therefore holds only while the core and the decks keep the same step control.
