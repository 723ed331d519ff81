Band search failed at an end band
=================================

After the oscillator moved to capacitor bands with a wider DAC, the model bench's cold starts at ss and ff (``signoff sim signoff/tayra.toml model``, model with the RTL, parameters from the schematic) read 20 us, the run's limit, at N = 10 and 125 C at ss and at N = 6 at ff. Every failing start ended with ``cal_failed`` on band 15 or band 0 at code 512.

The band search counts at mid code. At ss and 125 C band 15 runs at 3.84 GHz there, below the 4.0 GHz that N = 10 needs, and at ff band 0 runs at 2.76 GHz, above the 2.4 GHz of N = 6. The search declared failure on its count at the end band, although the DAC, which spans about +-27 % of the control current, reaches both targets.

The band search now ends on the end band without failing, and the DAC search alone declares calibration failure, at its end code with the count still off. ``tests/cases/tb_search.sv`` checks that an end band off target goes on to the DAC search, and the logic bench's out-of-range case still ends in ``cal_failed``.
