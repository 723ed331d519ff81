Frequency step from zero phase error
====================================

The loop bench's frequency step first started 12 LSB below the preset with no phase error, so that the response would be the frequency step's alone. In a run at tt (``signoff sim`` of the loop bench in ``/tmp/loop14``, schematic) the comparison window was 4 updates long. The first decision from zero error is a toss-up: the transistors' first decision read early, the next read late as the slow oscillator drifted, and that reversal stepped the gain down to 1/4 LSB at update 4. The model's first decision read late and its gain stayed at 1 LSB until the code passed its balance. From there the two runs parted: the transistors held about 75 ps for 30 updates while the code crept up 1/4 LSB an update, and the model's error crossed zero at update 18.

The step now starts 25 ps late, the way the slow oscillator drifts, so that every decision reads late until the code passes its balance. At tt the window is then 21 updates and the figure 15.2 % (``/tmp/loop14b``).
