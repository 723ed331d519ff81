Transient start failure at the band3 leg switch
===============================================

With the band3 switch placed in the source of the switched leg diode, ngspice stopped at the first time point with "timestep too small" at the node between switch and diode, which sits a few microvolts above vss (schematic, tt, 40-fin switch). The switch now sits in the drain of that leg device, where its node stays near 0.35 V and the device stays saturated, which also makes the leg ratio independent of the switch resistance. The same message still appears at some operating points when a run starts from an operating point with a forced ring node, so the bench starts from uic.
