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

Fix, applied in ``measure.proportional_fit``:

- The lines are fitted as before, to the points within 110 ps of zero error. The range is judged only on the points beyond that window, which is also taken about zero error, not about the fitted offset. Each point is thus either fitted or judged, and an offset of a few picoseconds moves no point from one set to the other.
- Only shortfalls count. A judged point ends its side's range when its current moves from the idle current by less than 0.9 times what its side's line predicts, or moves the other way. A current beyond its line is not a clip.
- A side's range ends before its first such point, measured from the offset. If no point beyond the window falls short, it is the largest tested error on that side. The reported range is still the smaller of the two sides.

The tests in ``tests/test_measure.py`` hold the shapes above on the bench's tested errors. These are a path with its +-50 ps points about 9 and 11 % short and its +-200 and +-400 ps points 8 to 11 % beyond the fitted lines, the same path with fitted offsets of about +1 and -1 ps, and a knee at 250 ps on either side. The old measure read 0.98 ps and 199 ps on the two offsets. The fixed one reads 399 ps on both, and it still ends the range at the 200 ps point on the side with the knee.

The runs above have not been re-read with the fixed measure, so this note gives no range for them. The loop, model and jitter benches take this parameter at every corner, so the fix changes their figures there, and it needs a whole sign-off run to be taken. Until that run is made, the miss stays listed as ``proportional_linear_measure`` in the pending list.
