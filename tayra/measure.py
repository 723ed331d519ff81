from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    """A waveform, edge list or file that a measurement cannot use."""


def _vector(values, name, min_length=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_length:
        raise MeasureError(f"{name} needs at least {min_length} samples, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _increasing(array, name):
    if array.size > 1 and not np.all(np.diff(array) > 0):
        index = int(np.argmin(np.diff(array) > 0))
        raise MeasureError(
            f"{name} must increase strictly; sample {index + 1} ({array[index + 1]:.6e}) "
            f"follows {array[index]:.6e}"
        )


def crossings(t, v, level, edge):
    """Times where v crosses level, "rise" or "fall", interpolated linearly between samples."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t = _vector(t, "t", 2)
    v = _vector(v, "v", 2)
    if t.size != v.size:
        raise MeasureError(f"t has {t.size} samples and v has {v.size}")
    _increasing(t, "t")

    below = v < level
    if edge == "rise":
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])

    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(t_ref, t_fb, period):
    """Pair each reference edge with the nearest feedback edge within +-period/2.

    Returns (reference times, errors) for the matched pairs, with
    error = t_fb - t_ref, so a late feedback edge gives a positive error.
    """
    if not period > 0:
        raise MeasureError(f"period must be positive, got {period}")
    t_ref = _vector(t_ref, "t_ref")
    t_fb = _vector(t_fb, "t_fb")
    _increasing(t_ref, "t_ref")
    _increasing(t_fb, "t_fb")

    after = np.clip(np.searchsorted(t_fb, t_ref), 0, t_fb.size - 1)
    before = np.clip(after - 1, 0, t_fb.size - 1)
    late = t_fb[after] - t_ref
    early = t_fb[before] - t_ref
    errors = np.where(np.abs(early) < np.abs(late), early, late)

    matched = np.abs(errors) <= period / 2
    if np.count_nonzero(matched) < 2:
        raise MeasureError(
            f"only {np.count_nonzero(matched)} of {t_ref.size} reference edges have a "
            f"feedback edge within +-{period / 2:.3e} s; need at least 2"
        )
    return t_ref[matched], errors[matched]


def cycle_counts(t_out, t_ref):
    """Output rising edges in each reference interval [t_ref[k], t_ref[k+1])."""
    t_out = _vector(t_out, "t_out", 0)
    t_ref = _vector(t_ref, "t_ref", 2)
    _increasing(t_out, "t_out")
    _increasing(t_ref, "t_ref")
    return np.diff(np.searchsorted(t_out, t_ref, side="left"))


def cycles_per_update(t_out, t_ref):
    """Output cycles in each reference interval, with the fractions at both ends.

    A whole count of edges jumps by one when an output edge sits on a reference edge, as it
    can in lock; the output's phase, interpolated between its edges, does not."""
    t_out = _vector(t_out, "t_out", 2)
    t_ref = _vector(t_ref, "t_ref", 2)
    _increasing(t_out, "t_out")
    _increasing(t_ref, "t_ref")
    if t_ref[0] < t_out[0] or t_ref[-1] > t_out[-1]:
        raise MeasureError("the reference edges reach outside the output's edges")
    phase = np.interp(t_ref, t_out, np.arange(t_out.size, dtype=float))
    return np.diff(phase)


@dataclass(frozen=True)
class LockReport:
    locked: bool
    worst_error: float
    mean_error: float
    drift: float
    reason: str | None


def lock_report(counts, errors, n, window, limit=31e-12, drift_limit=5e-12):
    """Judge lock over the final `window` updates.

    Locked when each of those updates spans exactly n output cycles, each
    |error| is within limit, and the drift (least-squares slope of the error
    per update times the window length) is within drift_limit. The 5 ps
    default drift limit is a sixth of the 31 ps (0.1 UI) band, so a window that
    is still settling or walking toward the band edge is not called locked.
    worst_error is the largest |error| and mean_error the signed mean, which
    is the static phase error.
    """
    if window < 2:
        raise MeasureError(f"window must be at least 2 updates, got {window}")
    counts = _vector(counts, "counts")
    errors = _vector(errors, "errors")
    for name, values in (("counts", counts), ("errors", errors)):
        if values.size < window:
            raise MeasureError(f"{name} has {values.size} updates, fewer than the window of {window}")

    counts = counts[-window:]
    errors = errors[-window:]
    worst = float(np.max(np.abs(errors)))
    mean = float(np.mean(errors))
    slope = np.polyfit(np.arange(window, dtype=float), errors, 1)[0]
    drift = float(slope * window)

    reasons = []
    wrong = np.flatnonzero(counts != n)
    if wrong.size:
        reasons.append(
            f"{wrong.size} of {window} updates count other than {n} cycles "
            f"(first: {counts[wrong[0]]:g} at window index {wrong[0]})"
        )
    if worst > limit:
        reasons.append(f"worst error {worst * 1e12:.2f} ps exceeds {limit * 1e12:.2f} ps")
    if abs(drift) > drift_limit:
        reasons.append(f"drift {drift * 1e12:.2f} ps exceeds {drift_limit * 1e12:.2f} ps")

    return LockReport(
        locked=not reasons,
        worst_error=worst,
        mean_error=mean,
        drift=drift,
        reason="; ".join(reasons) or None,
    )


@dataclass(frozen=True)
class SpurReport:
    worst_dbc: float
    ref_dbc: float
    half_ref_dbc: float


def _sideband_dbc(amplitude, f_out):
    if amplitude == 0:
        return float("-inf")
    return float(20 * np.log10(np.pi * f_out * amplitude))


def spur_dbc(t_edges, f_ref, f_out):
    """Reference spurs at f_ref and f_ref/2 from output edge times.

    The window is rectangular and holds the last whole number of pairs of
    reference periods in the record, so both tones sit on exact DFT bins with
    neither leakage nor scalloping loss. That needs f_out/f_ref to be a whole
    or half number and at least two reference periods of edges. The time error
    is detrended with a least-squares line first, which removes the start time
    and any offset of the mean frequency from f_out.
    """
    if not (f_ref > 0 and f_out > f_ref):
        raise MeasureError(f"need 0 < f_ref < f_out, got f_ref={f_ref} and f_out={f_out}")
    edges_per_pair = 2 * f_out / f_ref
    block = round(edges_per_pair)
    if abs(edges_per_pair - block) > 1e-6 * edges_per_pair:
        raise MeasureError(
            f"f_out/f_ref = {f_out / f_ref:.6g} is not a whole or half number, "
            "so the reference tones do not fall on DFT bins"
        )
    t_edges = _vector(t_edges, "t_edges")
    _increasing(t_edges, "t_edges")
    if t_edges.size < block:
        raise MeasureError(
            f"{t_edges.size} edges cover less than two reference periods ({block} edges)"
        )

    used = t_edges[t_edges.size - (t_edges.size // block) * block:]
    k = np.arange(used.size, dtype=float)
    x = used - (used[0] + k / f_out)
    x = x - np.polyval(np.polyfit(k, x, 1), k)

    def amplitude(f):
        return float(2 * np.abs(np.sum(x * np.exp(-2j * np.pi * f / f_out * k))) / used.size)

    ref_dbc = _sideband_dbc(amplitude(f_ref), f_out)
    half_ref_dbc = _sideband_dbc(amplitude(f_ref / 2), f_out)
    return SpurReport(max(ref_dbc, half_ref_dbc), ref_dbc, half_ref_dbc)


def mean_over(t, values, t_start, t_stop):
    """Time average of a sampled waveform over [t_start, t_stop], trapezoidal, with the ends interpolated."""
    t = _vector(t, "t", 2)
    values = _vector(values, "values", 2)
    if t.size != values.size:
        raise MeasureError(f"t has {t.size} samples and values has {values.size}")
    _increasing(t, "t")
    if not t_start < t_stop:
        raise MeasureError(f"t_start {t_start:.6e} must come before t_stop {t_stop:.6e}")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(
            f"window {t_start:.6e} to {t_stop:.6e} s lies outside the data, "
            f"{t[0]:.6e} to {t[-1]:.6e} s"
        )

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    sampled = np.interp(times, t, values)
    area = np.sum(0.5 * (sampled[1:] + sampled[:-1]) * np.diff(times))
    return float(area / (t_stop - t_start))


def power_mw(t, i_supply, vdd, t_start, t_stop):
    """Average power in mW delivered by a supply over [t_start, t_stop].

    i_supply is the ngspice branch current of the supply source, which flows
    into its + terminal, so a supply that delivers power shows a negative
    current. The result is -vdd * mean(i_supply): positive when the supply
    delivers power.
    """
    return -vdd * mean_over(t, i_supply, t_start, t_stop) * 1e3


def frequency_over(edges, t_start, t_stop):
    """Mean frequency of the rising edges inside [t_start, t_stop], and the first and last of them.

    The frequency counts whole cycles between the first and last edge, so a
    current averaged from the first to the last edge belongs to the same cycles.
    """
    edges = _vector(edges, "edges", 0)
    _increasing(edges, "edges")
    inside = edges[(edges >= t_start) & (edges <= t_stop)]
    if inside.size < 3:
        raise MeasureError(
            f"{inside.size} rising edges between {t_start:.6e} and {t_stop:.6e} s; need at least 3"
        )
    return float((inside.size - 1) / (inside[-1] - inside[0])), float(inside[0]), float(inside[-1])


@dataclass(frozen=True)
class StepAgreement:
    error_pct: float  # largest difference inside the window, share of the step
    window: int  # updates compared, from the step on


def first_reversal(early):
    """Index of the first decision that differs from the first one, or None."""
    early = np.asarray(early, dtype=bool)
    changed = np.flatnonzero(early != early[0])
    return int(changed[0]) if changed.size else None


def step_error_pct(model_errors, model_early, circuit_errors, circuit_early, step, latency=2):
    """Largest model-to-circuit difference of two phase-step responses, in percent of step.

    Both records start at the step and are paired update by update. They are
    compared from the step through the first reversal of the sampler's decision
    in either record plus the latency, because after that a decision flipped by
    a few ps of offset moves the two codes apart by whole LSB.
    """
    if not (np.isfinite(step) and step != 0):
        raise MeasureError(f"step must be finite and nonzero, got {step}")
    if latency < 0:
        raise MeasureError(f"latency must not be negative, got {latency}")
    model_errors = _vector(model_errors, "model_errors", 2)
    circuit_errors = _vector(circuit_errors, "circuit_errors", 2)
    for name, errors, early in (("model", model_errors, model_early), ("circuit", circuit_errors, circuit_early)):
        if np.asarray(early).shape != errors.shape:
            raise MeasureError(f"{name} has {errors.size} errors and {np.asarray(early).size} decisions")

    length = min(model_errors.size, circuit_errors.size)
    reversals = [r for r in (first_reversal(model_early[:length]), first_reversal(circuit_early[:length])) if r is not None]
    if not reversals:
        raise MeasureError(f"neither record reverses its decision within {length} updates, so the window has no end")
    window = min(reversals) + latency + 1
    if window > length:
        raise MeasureError(f"the window needs {window} updates and the shorter record holds {length}")
    difference = model_errors[:window] - circuit_errors[:window]
    return StepAgreement(float(np.max(np.abs(difference)) / abs(step) * 100), window)


def frequency_step_error_pct(model_errors, model_early, circuit_errors, circuit_early, latency=2):
    """Largest model-to-circuit difference of two frequency-step responses, in percent of the circuit's largest error.

    The window is the phase step's, and the circuit's largest error inside it stands in for the step."""
    unit = step_error_pct(model_errors, model_early, circuit_errors, circuit_early, 1.0, latency)
    peak = float(np.max(np.abs(_vector(circuit_errors, "circuit_errors")[:unit.window])))
    if peak == 0:
        raise MeasureError("the circuit's phase error stays at zero through the window, so the step moved nothing")
    return StepAgreement(unit.error_pct / peak, unit.window)


@dataclass
class ProportionalFit:
    gain: float  # current per second of phase error, both sides together, A/s
    offset: float  # phase error that leaves the idle current, s
    linear: float  # s, from the offset to the largest tested error before its side's first shortfall beyond the fit window
    gain_early: float  # A/s, errors below the offset
    gain_late: float  # A/s, errors above the offset


def _side_gain(x, y):
    return float(np.sum(x * y) / np.sum(x * x))


def proportional_fit(errors, current, idle, fit_within=110e-12, tolerance=0.1):
    """Gains, offset and linear range of the proportional path from held currents at known phase errors.

    The idle current is the current with both transconductor inputs at v_cm. The
    path is fitted as two lines through (offset, idle), one for each side, to the
    points within fit_within of zero error, and the offset is the one that leaves
    the least squared residue.

    The linear range is judged only on the points the fit did not use: the fit
    window is taken about zero error, not about the fitted offset, so that a
    point is either fitted or judged and an offset of a few ps moves no point
    from one set to the other. The curvature inside the window is not a clip.
    A judged point falls short when its current moves from idle by less than
    (1 - tolerance) times what its side's line predicts, or the other way; a
    current beyond its line is not a clip. A side's range ends before its first
    judged point, nearest the offset first, that falls short, and reaches the
    largest tested error on that side if none does, both measured from the
    offset. The linear range is the smaller of the two sides'."""
    errors = _vector(errors, "errors", 3)
    current = _vector(current, "current", 3)
    if errors.size != current.size:
        raise MeasureError(f"{errors.size} errors and {current.size} currents")
    if not np.isfinite(idle):
        raise MeasureError(f"idle current must be finite, got {idle}")
    near = np.abs(errors) <= fit_within
    if np.count_nonzero(near) < 3 or np.ptp(errors[near]) == 0:
        raise MeasureError(f"fewer than three distinct errors within {fit_within * 1e12:g} ps to fit the gain")
    gain, intercept = np.polyfit(errors[near], current[near], 1)
    if gain == 0:
        raise MeasureError("the held current does not change with the phase error")

    # knee search around the offset of one line
    start = (idle - intercept) / gain
    best = None
    for offset in start + np.linspace(-20e-12, 20e-12, 801):
        x = errors[near] - offset
        y = current[near] - idle
        early, late = x < 0, x > 0
        if early.sum() < 2 or late.sum() < 2:
            continue
        sides = (_side_gain(x[early], y[early]), _side_gain(x[late], y[late]))
        residue = np.sum((y - np.where(early, sides[0], sides[1]) * x) ** 2)
        if best is None or residue < best[0]:
            best = (residue, offset, sides)
    if best is None:
        raise MeasureError(f"the errors within {fit_within * 1e12:g} ps do not hold two points on each side of the offset")
    _, offset, (gain_early, gain_late) = best

    x = errors - offset
    predicted = np.where(x < 0, gain_early, gain_late) * x
    # current moved in the line's direction, so that a reversed current counts as short
    moved = (current - idle) * np.sign(predicted)
    short = ~near & (moved < (1 - tolerance) * np.abs(predicted))
    limits = []
    for side in (x < 0, x > 0):
        first_short = np.abs(x[side & short]).min() if (side & short).any() else np.inf
        inside = side & (np.abs(x) < first_short)
        if not inside.any():
            raise MeasureError("no tested error on one side lies on its line")
        limits.append(np.abs(x[inside]).max())
    return ProportionalFit(float(gain), float(offset), float(min(limits)), gain_early, gain_late)


def delay_fraction(t, current, edges, period, held=(0.55, 0.95), smallest_step=0.25):
    """Share d of the period after each reference edge before the new proportional current acts.

    Over the period after edge k the mean current is taken as (1 - d) i_k + d i_(k-1),
    with i_k the current held late in that period. Only updates whose held current
    steps by at least smallest_step of the largest step are used, and d is their mean."""
    t = _vector(t, "t", 2)
    current = _vector(current, "current", 2)
    edges = _vector(edges, "edges", 3)
    _increasing(edges, "edges")
    if not period > 0:
        raise MeasureError(f"period must be positive, got {period}")
    held_current = np.array([mean_over(t, current, edge + held[0] * period, edge + held[1] * period) for edge in edges])
    steps = np.diff(held_current)
    if np.abs(steps).max() <= 1e-6 * np.abs(held_current).max():
        raise MeasureError("the held current never steps, so its timing cannot be read")
    shares = []
    for k in np.flatnonzero(np.abs(steps) >= smallest_step * np.abs(steps).max()) + 1:
        mean = mean_over(t, current, edges[k], edges[k] + period)
        shares.append((held_current[k] - mean) / (held_current[k] - held_current[k - 1]))
    return float(np.mean(shares))


@dataclass(frozen=True)
class IntegralReport:
    late_share: float  # late decisions in the window
    movement: float  # LSB, mean code in the window minus the start code
    settled: int | None  # update at which the gain step last changed to its final value
    reasons: list


def integral_report(codes, gain_steps, early, start_code, balance, window, final_step=3):
    """Judge the integral path of a loop run, one value of each input per update from the step on.

    The gain step must have reached final_step and stayed there before the window,
    the window must hold decisions of both signs, since a window of one sign belongs to a
    code still walking towards its balance, and where a balance is given the code must end
    the run nearer it than it started."""
    codes = _vector(codes, "codes", window)
    gain_steps = _vector(gain_steps, "gain_steps", window)
    early = np.asarray(early, dtype=bool)
    if not codes.size == gain_steps.size == early.size:
        raise MeasureError(f"{codes.size} codes, {gain_steps.size} gain steps and {early.size} decisions")

    reasons = []
    window_start = codes.size - window
    changes = np.flatnonzero(np.diff(gain_steps) != 0) + 1
    settled = int(changes[-1]) if changes.size and gain_steps[-1] == final_step else None
    if gain_steps[-1] != final_step:
        reasons.append(f"the gain step ends at {gain_steps[-1]:g}, not {final_step}")
    elif gain_steps[0] != final_step and (settled is None or settled > window_start):
        reasons.append(f"the gain step reaches {final_step} at update {settled}, after the window's start at {window_start}")

    window_early = early[window_start:]
    if window_early.all() or not window_early.any():
        side = "early" if window_early[0] else "late"
        reasons.append(f"every decision of the window reads {side}, so the code is still walking")

    final = float(np.mean(codes[window_start:]))
    if balance is not None and abs(final - balance) >= abs(start_code - balance):
        reasons.append(f"the code moves from {start_code:g} to {final:.2f}, away from its balance at {balance:.2f}")
    late_share = float(1 - early[window_start:].mean())
    return IntegralReport(late_share, final - start_code, settled, reasons)
