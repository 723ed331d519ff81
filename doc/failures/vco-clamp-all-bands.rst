Oscillator clamp acting in every band
=====================================

The first current clamp limited the ring leg current, ahead of the band3 current step, so every band saturated near I_ctl = 0.72 mA and band 0 gained only 20 % between 0.6 and 0.8 mA (schematic, tt). Only band 15 needs the clamp to stay below the divider's limit. With capacitor bands every band shares one ring current, so the limit is set once, with its knee at about 1.0 mA of I_ctl at tt, a quarter above the DAC's top and the proportional swing. It scales with ``i_base`` at every corner, as the control current does.
