Kit cells at the operating point
================================

The first loop decks took the kit's buffer and tie cells from the kit's extracted SPICE netlist, with their devices renamed for the OSDI models. A lone BUFx2 driven through 200 Ohm reached no operating point, with every node of the cell at NaN after gmin and source stepping. The cells hold contact resistors of 0.03 to 0.2 Ohm, and with all resistors below 1 Ohm raised to 1 Ohm the same deck converged. The whole loop deck with these cells then ran at about 19 s a simulated ns, twice the rate with the cells' schematics, and the tie cells still diverged at the loop's operating point. The loop bench now takes the kit cells from the kit's schematic netlist, in the port order of its SPICE netlist (``kit.schematic_cells_text``), as the blocks themselves are schematics. The resistor floor stays in ``kit.cells_text`` for the extracted cells.
