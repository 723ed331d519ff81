Model bench: a worse-band start with no bracketing bands
========================================================

The model bench's worse-band starts lead the band search away from the better of the two bands that bracket N f_ref at mid code. With the DAC's bits reversed (the planted fault), band 15 at mid code runs at 3.24 GHz at tt, so no band lies above 3.6 and 4.0 GHz, and the starts at N = 9 and 10 asked for band 16 and stopped the bench (``signoff sim`` in a patched copy, ``/tmp/fault14_out``). A bench that stops catches no fault. The same case comes up on the sound design at the range's ends: at ss no band reaches 4.0 GHz at mid code, and at ff band 0 at mid code runs above 2.4 GHz.

Where no two bands bracket the target at mid code, the start now runs unforced, and the bench counts it in ``worse_band_unbracketed`` apart from ``worse_band_misses``, the starts that had a worse band and did not search onto it.
