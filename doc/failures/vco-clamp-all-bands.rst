Oscillator clamp acting in every band
=====================================

The first current clamp limited the ring leg current, ahead of the band3 current step, so every band saturated near I_ctl = 0.72 mA and band 0 gained only 20 % between 0.6 and 0.8 mA (schematic, tt). Only band 15 needs the clamp to stay below the divider's limit. The limit is now raised by the same leg ratio while band3 is low, through a switched second limit device, so the lower eight bands stay linear to 0.9 mA. The upper eight bands still reach the clamp near 0.75 mA, which is above the tt operating range of I_ctl.
