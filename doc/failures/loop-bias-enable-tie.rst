Bias enable on a tie cell at ff
===============================

With the switched-capacitor pump reference in the bias, the free run of the loop deck at ``ff_0p735v_m40c`` found no operating point. Dynamic gmin stepping, true gmin stepping and source stepping failed, and every node, the supply included, was NaN at the end. The deck failed in the same way without the pump reference's start states and with start states on every tie cell's output and inner node. The oscillator, warm-up and proportional decks at ff, which enable the bias from a source, found their operating points.

The loop decks now drive ``en_bias`` from a source through 200 Ohm and a kit buffer, as the pump enable is driven, and the free deck at ff then found its operating point. The band and divide-ratio inputs stay on tie cells. The tt and ss loop runs of the same day were made with the tie cell on ``en_bias``, which found its operating point there.
