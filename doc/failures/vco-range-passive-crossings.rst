Oscillator range at the crossed passive corners
===============================================

The band plan was first centred between the ss and ff corners, with the DAC at about +-23 % of I_ctl. The crossings then showed that the passives set the extremes, because I_ctl follows 1/R through the bias and the band capacitors follow cscale. Ss with rscale = cscale = 0.85 had its lowest frequency at 2.386 GHz, against 2.055 GHz at ff, and ff with rscale = cscale = 1.15 had its highest at 3.986 GHz, below the 4.0 GHz that the range needs (schematic, scratch runs of every band at DAC codes 0, 512 and 1023).

The base mirror was cut from 175 to 150 fins, which widens the DAC's share of I_ctl to about +-27 %, and the leg diode from 52 to 47 fins, which raises the ring current to centre the plan again. Both cases now meet the range with about 2 % to spare.
