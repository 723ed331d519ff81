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


def power_mw(t, i_supply, vdd, t_start, t_stop):
    """Average power in mW delivered by a supply over [t_start, t_stop].

    i_supply is the ngspice branch current of the supply source, which flows
    into its + terminal, so a supply that delivers power shows a negative
    current. The result is -vdd * mean(i_supply): positive when the supply
    delivers power.
    """
    t = _vector(t, "t", 2)
    i_supply = _vector(i_supply, "i_supply", 2)
    if t.size != i_supply.size:
        raise MeasureError(f"t has {t.size} samples and i_supply has {i_supply.size}")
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
    current = np.interp(times, t, i_supply)
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(times))
    return float(-vdd * charge / (t_stop - t_start) * 1e3)


def step_error_pct(t_model, e_model, t_ckt, e_ckt, step):
    """Largest model-to-circuit difference of two phase-step responses, in percent of step.

    Samples are paired by update: each model sample takes the circuit sample
    nearest in time, if it lies within half the shortest model update spacing.
    """
    if step == 0 or not np.isfinite(step):
        raise MeasureError(f"step must be finite and nonzero, got {step}")
    t_model = _vector(t_model, "t_model", 2)
    e_model = _vector(e_model, "e_model", 2)
    t_ckt = _vector(t_ckt, "t_ckt", 2)
    e_ckt = _vector(e_ckt, "e_ckt", 2)
    if t_model.size != e_model.size:
        raise MeasureError(f"t_model has {t_model.size} samples and e_model has {e_model.size}")
    if t_ckt.size != e_ckt.size:
        raise MeasureError(f"t_ckt has {t_ckt.size} samples and e_ckt has {e_ckt.size}")
    _increasing(t_model, "t_model")
    _increasing(t_ckt, "t_ckt")

    tolerance = np.min(np.diff(t_model)) / 2
    after = np.clip(np.searchsorted(t_ckt, t_model), 0, t_ckt.size - 1)
    before = np.clip(after - 1, 0, t_ckt.size - 1)
    nearest = np.where(
        np.abs(t_ckt[before] - t_model) < np.abs(t_ckt[after] - t_model), before, after
    )
    paired = np.abs(t_ckt[nearest] - t_model) <= tolerance
    if np.count_nonzero(paired) < 2:
        raise MeasureError(
            f"only {np.count_nonzero(paired)} model updates have a circuit update "
            "at the same time; need at least 2"
        )

    difference = e_model[paired] - e_ckt[nearest[paired]]
    return float(np.max(np.abs(difference)) / abs(step) * 100)


@dataclass
class ProportionalFit:
    gain: float  # current per second of phase error, A/s
    offset: float  # phase error that leaves the idle current, s
    linear: float  # largest tested error still within 10 % of the line, s


def proportional_fit(errors, current, idle, fit_within=110e-12, tested_from=50e-12, tolerance=0.1):
    """Gain, offset and linear range of the proportional path from held currents at known phase errors.

    The line is fitted to the points within fit_within. The offset is the error at which the
    line gives the idle current, the current with both transconductor inputs at v_cm."""
    errors = _vector(errors, "errors", 3)
    current = _vector(current, "current", 3)
    if errors.size != current.size:
        raise MeasureError(f"{errors.size} errors and {current.size} currents")
    near = np.abs(errors) <= fit_within
    if np.count_nonzero(near) < 3 or np.ptp(errors[near]) == 0:
        raise MeasureError(f"fewer than three distinct errors within {fit_within * 1e12:g} ps to fit the gain")
    gain, intercept = np.polyfit(errors[near], current[near], 1)
    if gain == 0:
        raise MeasureError("the held current does not change with the phase error")
    line = intercept + gain * errors
    bent = (np.abs(errors) >= tested_from) & (np.abs(current - line) > tolerance * np.abs(gain * errors))
    first_bent = np.abs(errors[bent]).min() if bent.any() else np.inf
    inside = np.abs(errors) < first_bent
    return ProportionalFit(float(gain), float((idle - intercept) / gain), float(np.abs(errors[inside]).max()))
