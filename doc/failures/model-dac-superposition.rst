Model DAC curve from superposed bits
====================================

The model took the DAC from a ``codes`` run of code 0 and each code bit alone on the band nearest 3.2 GHz. Each bit's change of control current was turned into frequency through one least-squares line of frequency against current over all eleven points, and F(C) was the sum of the steps of the bits that a code sets. In a ``signoff sim`` run of the loop bench at tt (``/tmp/new_tt``), with every figure here from the schematics, that model put 3.2 GHz in band 9 at code 457, where the transistor loop balanced at about code 483. The model was 26 LSB off, about 40 MHz or 1.2 %.

That run's ``codes`` data show two causes:

- Superposed single bits overstate mid codes. Bits 0 to 8 alone added up to 147.1 uA of control current, against 137.7 uA for bit 9 alone, so code 511 read above code 512. Each unit's current falls as the control node drops with the total current, and at mid scale the sum overstates the DAC's current by about 7 %.
- The frequency is not a line in the control current. The straight line through the eleven points missed the measured 3.2499 GHz at code 512 by 12.5 MHz.

Fix, in ``tayra/parameters.py`` and ``tayra/model.py``:

- The DAC is measured at both ends of every 32-code segment, codes 32k and 32k + 31 (64 anchor codes, ``ANCHOR_CODES``), and at code 0 and each of the five fine bits alone (``FINE_CODES``). The anchors run in three parts (``ANCHOR_PARTS``) beside the fine run, each in a folder of its own (``parameters.dac_points``).
- ``Tuning.dac`` is exact at the anchors (``dac_codes`` and ``dac_shares``). Between two anchors it follows the shape of the superposed bits, scaled to the two measured ends (``Tuning._anchored``), so that a carry into the coarse units and a DAC with reversed bits still show.
- The fine bits' steps come from their currents through the oscillator gain at code 0, and the coarse bits' steps are read at their own anchors (``parameters.tuning_from``).
- The proportional run's code is the code nearest 3.2 GHz on this tuning, and the oscillator gain in Hz/A is the slope through the anchors within 128 codes of that code (``parameters.local_gain``), not the line through all points. The two anchors of one segment alone gave 7.5 GHz/mA at tt (``/tmp/new_tt3``) against 6.2 to 6.5 GHz/mA over the segments around them, and with it the model's first update after each step moved 10 to 30 % more than the transistor loop's.

``tests/test_parameters.py`` holds a DAC whose units lose current as the total rises and whose frequency bends with the current. The tuning from its anchors lies within 0.05 MHz of it at every code and keeps code 511 below code 512, and the same DAC with its bits reversed still reads falling from code 1 to code 2 to code 4.
