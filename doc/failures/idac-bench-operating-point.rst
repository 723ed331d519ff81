Current DAC bench: operating point with kit buffers
===================================================

The DAC bench holds 17 DACs at fixed codes from two kit buffers (one tied high, one tied low). Its dc operating point failed at one corner or another as small changes were made, while each buffer alone, or ideal level sources in their place, always converged. The bias bench saw the same with two kit buffers in the deck at tt and ff. The DAC bench therefore starts without an operating point (``uic``) and ramps the supplies, the 10 uA references and the held control voltage up from zero within 0.5 ns, and reads the currents at 4 ns, where they match the operating-point values to five digits at ff. The bias bench drives ``en`` through a series resistor instead of a buffer.
