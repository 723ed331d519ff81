Oscillator frequency not proportional to the control current
============================================================

An early ring with lvt inverters of 40 nm (250 and 300 fins) ran from 1.71 to 2.76 GHz in band 7 as I_ctl went from 0.4 to 0.8 mA, a ratio of 1.61 where 2 was wanted (schematic, tt). Its inverters could not pass the starve current while their inputs were still ramping, so the starve devices fell out of saturation and the period was set by the inverters. A 40 nm control mirror also lost current as ctl dropped. Slvt inverters at 20 nm with 500 and 600 fins, starve devices of lower current density, and an 80 nm control mirror give a ratio of about 1.9 in band 7, and about 1.8 below the clamp in band 15.
