Range bench: a band read straight after the largest capacitor switch
===================================================================

The range bench read every band at a DAC end in one run, with the band bits stepped in Gray-code order and each step read from 0.25 ns after its edge. In that order band 12 follows band 4, and the step between them switches the largest capacitor group (``band3``) together with the ring's leg ratio. In the sign-off of 65abf2e at tt, band 12 at code 1023 read 4.7354 GHz, with steps of 5.98 % below it and 4.55 % above it, against about 5.3 % on both sides at codes 0 and 512. Band 12 at codes 0 and 512 read a little high as well.

The ring had not settled within 0.25 ns of that switch, and the window at code 1023 holds only about 2.6 periods, so the settling entered the read. Each row is now read in four runs of four bands adjacent in Gray-code order, each from its own start, so that only band bits 0 and 1 switch within a run. At tt band 12 at code 1023 then reads 4.7039 GHz, with steps of 5.29 and 5.27 %, and every other band moved by less than 8 MHz (``signoff sim`` of the range bench in ``/tmp/range_tt``, schematic).
