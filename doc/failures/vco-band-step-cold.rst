Largest band step at slow and cold
==================================

With a capacitor unit of 11.2 fF the step from band 14 to band 15 was 6.1 % at tt but 7.54 % at ss, 0.665 V and -40 C, where cscale = 1.15 enlarges the band capacitors while the cold devices add less capacitance of their own (schematic, scratch run of every band at DAC code 0). The unit was reduced to 10.8 fF, which brings that step to 7.31 %, and the leg diode took one more fin to hold the band plan's centre.
