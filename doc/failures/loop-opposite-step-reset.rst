Model start for a step of the opposite sign
===========================================

The loop bench compares the transistor loop with the sign-off model, from the model bench's parameters, for a +50 ps phase step in its main run and a -50 ps step in a run of its own beside it (``loop_opposite``). ``step_error_pct`` is the worse of the two. In a ``signoff sim`` run with both steps at tt (``/tmp/new_tt2``), with every figure here from the schematics, the -50 ps step read 29.1 %.

After the -50 ps step the transistor code went 478, 479, 480, 479, 478. The integrator leaves its reset half an update after the step, and the reset value of its synchroniser reads late, so the code rises for two updates before an early step lowers it. The model started with its synchroniser full of the first decision, as after a run at the start error, so its code fell at once.

The model now starts its integrator from the reset state, as the RTL leaves its reset (``model.Loop(..., from_reset=True)``), both for the comparison and for the model's plan of the run lengths in ``tayra/loop.py``. From a -50 ps step at code 496, such a model reads 496, 497, 498, 497, 496 (``tests/test_loop.py``).
