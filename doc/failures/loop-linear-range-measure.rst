Proportional linear range with the wire loads doubled
=====================================================

The doubled-wire-load run of commit 48356e1 was ``signoff sim signoff/tayra.toml ... -j 5 --at wire_cap=0.3e-15`` on a clean clone, on the schematics. In it, the loop bench at ``tt_0p70v_25c`` read a proportional linear range of 1.99 ps, against 198 ps at 0.15 fF in the clean-clone sign-off of the same commit. From that range the model planned 116 updates, which is more than the 85 that the bench runs. The bench therefore stopped before the closed-loop deck, as it is written to do. At tt with the loads doubled, lock, spur, peaking, static_phase_error, power and model_agreement have no figure.

The circuit did not cause it. The proportional run's held currents at the two wire loads agree within 0.1 uA at all ten tested errors, from -400 to +400 ps. The measure caused it (``measure.proportional_fit``):

- The fit draws each side's line through the points within 110 ps. It then ends the linear range before the first point, at 50 ps or more from the offset, that lies more than 10 % off its line.
- The path is mildly expansive. Relative to that line, the points at +-50 ps fall 7 to 12 % short at every corner and at both loads. The points at +-200 and +-400 ps lie 5 to 11 % beyond the line.
- Whether a +-50 ps point is judged at all depends on whether it lies just above or just below 50 ps from the fitted offset, and the offset is about a picosecond.
- At tt with 0.3 fF, the -51 ps point lay 10.2 % off its line and was judged. At 0.15 fF it lay 9.1 % off, so the range ran on to the 200 ps point. At ff at 0.15 fF, the +49 ps point lay 11.2 % off but less than 50 ps from the offset, so it was not judged.

These percentages were re-read from each run's ``proportional.data`` with the bench's own fit. They reproduce its linear ranges of 397.6, 398.7 and 198.0 ps (ff, ss, tt) at 0.15 fF and 2.0 ps at tt at 0.3 fF.

The model reads this range as the clip of the proportional path. A clip is a shortfall that grows beyond a knee. The curvature inside the fitted window is not a clip, and neither is an excess beyond it.

Proposed fix, not applied:

- Judge only the points beyond the fit window.
- Count only shortfalls, so that a side's range ends before its first such point that falls more than the tolerance short of its line.

On the runs above, that reads 400 ps at every corner and at both loads. Tt's range in the sign-off would then move from 198 ps to about 400 ps. The loop, model and jitter benches take this parameter at every corner, so the fix changes their figures there, and it needs a whole sign-off run to be taken. That run did not fit in the session that found the fault. Until it is made, the miss is listed as ``proportional_linear_measure`` in the pending list.
