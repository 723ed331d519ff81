import numpy as np
import pytest

from tayra.measure import (
    MeasureError,
    crossings,
    cycle_counts,
    cycles_per_update,
    delay_fraction,
    frequency_over,
    integral_report,
    lock_report,
    mean_over,
    phase_errors,
    power_mw,
    proportional_fit,
    spur_dbc,
    step_error_pct,
    frequency_step_error_pct,
)

F_REF = 400e6
F_OUT = 3.2e9
T_REF = 1 / F_REF


def sine(level_offset=0.0):
    t = 0.3e-12 + np.arange(5000) * 1e-12
    return t, np.sin(2 * np.pi * 1e9 * t) + level_offset


# crossings

def test_crossings_of_sine_at_zero():
    t, v = sine()
    assert np.allclose(crossings(t, v, 0.0, "rise"), [1e-9, 2e-9, 3e-9, 4e-9], atol=1e-15, rtol=0)
    assert np.allclose(crossings(t, v, 0.0, "fall"), [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9], atol=1e-15, rtol=0)


def test_crossings_of_sine_above_zero():
    t, v = sine()
    rise = crossings(t, v, 0.5, "rise")
    fall = crossings(t, v, 0.5, "fall")
    assert np.allclose(rise, (np.arange(5) + 1 / 12) * 1e-9, atol=1e-15, rtol=0)
    assert np.allclose(fall, (np.arange(5) + 5 / 12) * 1e-9, atol=1e-15, rtol=0)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1e-12, 2e-12, 3e-12])
    v = np.array([0.0, 0.2, 0.6, 0.7])
    assert crossings(t, v, 0.35, "rise") == pytest.approx([1.375e-12], abs=1e-18)
    assert crossings(t, v[::-1], 0.35, "fall") == pytest.approx([1.625e-12], abs=1e-18)


@pytest.mark.parametrize(
    "t, v, edge, message",
    [
        ([0, 1, 2], [0, 1, 0], "rising", "edge"),
        ([0, 1, 2], [0, 1], "rise", "samples"),
        ([0, 1, 1, 2], [0, 1, 0, 1], "rise", "increase"),
        ([0, 2, 1], [0, 1, 0], "fall", "increase"),
    ],
)
def test_crossings_reject_bad_input(t, v, edge, message):
    with pytest.raises(MeasureError, match=message):
        crossings(t, v, 0.5, edge)


# phase errors

def test_phase_errors_late_feedback_is_positive():
    t_ref = np.arange(10) * T_REF + 1e-9
    times, errors = phase_errors(t_ref, t_ref + 20e-12, T_REF)
    assert np.allclose(errors, 20e-12, atol=1e-16, rtol=0)
    assert np.array_equal(times, t_ref)

    _, errors = phase_errors(t_ref, t_ref - 20e-12, T_REF)
    assert np.allclose(errors, -20e-12, atol=1e-16, rtol=0)


def test_phase_errors_drop_unmatched_references():
    t_ref = np.array([0.0, 2.5e-9, 5e-9, 7.5e-9])
    t_fb = np.array([0.02e-9, 2.52e-9, 7.49e-9])
    times, errors = phase_errors(t_ref, t_fb, T_REF)
    assert np.array_equal(times, [0.0, 2.5e-9, 7.5e-9])
    assert np.allclose(errors, [20e-12, 20e-12, -10e-12], atol=1e-16, rtol=0)
    assert not np.any(np.isnan(errors))


def test_phase_errors_pick_nearest_feedback_edge():
    t_ref = np.array([10e-9, 12.5e-9])
    t_fb = np.array([9.7e-9, 10.1e-9, 12.2e-9, 12.6e-9])
    _, errors = phase_errors(t_ref, t_fb, T_REF)
    assert np.allclose(errors, [100e-12, 100e-12], atol=1e-16, rtol=0)


def test_phase_errors_need_two_pairs():
    with pytest.raises(MeasureError, match="need at least 2"):
        phase_errors([0.0, 2.5e-9, 5e-9], [0.01e-9, 8.9e-9], T_REF)


# cycle counts

def test_cycle_counts():
    t_ref = np.arange(4) * T_REF
    t_out = 10e-12 + np.arange(32) / F_OUT
    assert cycle_counts(t_out, t_ref).tolist() == [8, 8, 8]

    extra = np.sort(np.append(t_out, 2.6e-9))
    assert cycle_counts(extra, t_ref).tolist() == [8, 9, 8]

    missing = np.delete(t_out, 12)
    assert cycle_counts(missing, t_ref).tolist() == [8, 7, 8]


def test_cycle_counts_edge_on_reference_counts_in_later_interval():
    t_ref = np.array([0.0, 2.5e-9, 5e-9])
    t_out = np.array([1e-9, 2.5e-9, 3e-9, 4e-9])
    assert cycle_counts(t_out, t_ref).tolist() == [1, 3]


# lock report

def steady_errors(count=40, mean=12e-12, ripple=3e-12):
    return mean + ripple * (-1.0) ** np.arange(count)


def test_lock_report_locked():
    report = lock_report(np.full(40, 8), steady_errors(), 8, 20)
    assert report.locked and report.reason is None
    assert report.worst_error == pytest.approx(15e-12, abs=1e-18)
    assert report.mean_error == pytest.approx(12e-12, abs=1e-18)
    assert abs(report.drift) < 1e-12


def test_lock_report_negative_static_error():
    report = lock_report(np.full(40, 8), -steady_errors(), 8, 20)
    assert report.locked
    assert report.mean_error == pytest.approx(-12e-12, abs=1e-18)
    assert report.worst_error == pytest.approx(15e-12, abs=1e-18)


def test_lock_report_wrong_count_breaks_lock():
    counts = np.full(40, 8)
    counts[30] = 7
    report = lock_report(counts, steady_errors(), 8, 20)
    assert not report.locked
    assert "7" in report.reason

    counts = np.full(40, 8)
    counts[5] = 7
    assert lock_report(counts, steady_errors(), 8, 20).locked


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_report_error_limit(sign):
    errors = np.zeros(40)
    errors[35] = sign * 32e-12
    report = lock_report(np.full(40, 8), errors, 8, 20)
    assert not report.locked
    assert "worst error" in report.reason

    errors[35] = sign * 30e-12
    assert lock_report(np.full(40, 8), errors, 8, 20, drift_limit=1e-9).locked


@pytest.mark.parametrize("pair", [[10e-12, -30e-12], [-30e-12, 10e-12]])
def test_lock_report_worst_error_either_order(pair):
    errors = np.concatenate([np.zeros(18), pair])
    report = lock_report(np.full(20, 8), errors, 8, 20)
    assert report.worst_error == pytest.approx(30e-12, abs=1e-18)


def test_lock_report_drift_breaks_lock():
    ramp = np.concatenate([np.zeros(20), np.linspace(0, 10e-12, 20)])
    report = lock_report(np.full(40, 8), ramp, 8, 20)
    assert not report.locked
    assert "drift" in report.reason
    assert report.drift == pytest.approx(10e-12 / 19 * 20, rel=1e-9)

    falling = lock_report(np.full(40, 8), -ramp, 8, 20)
    assert falling.drift == pytest.approx(-10e-12 / 19 * 20, rel=1e-9)
    assert not falling.locked

    assert lock_report(np.full(40, 8), ramp / 4, 8, 20).locked


def test_lock_report_short_record_raises():
    with pytest.raises(MeasureError, match="fewer than the window"):
        lock_report(np.full(10, 8), np.zeros(10), 8, 20)


# spurs

def modulated_edges(amplitude_ref, amplitude_half, count=8 * 64 + 5):
    k = np.arange(count)
    phase = 2 * np.pi * F_REF * k / F_OUT
    wander = amplitude_ref * np.sin(phase + 0.4) + amplitude_half * np.cos(phase / 2 + 1.1)
    return 7.3e-9 + k / (F_OUT * (1 + 2e-6)) + wander


def test_spur_of_one_ps_modulation():
    report = spur_dbc(modulated_edges(1e-12, 0.0), F_REF, F_OUT)
    expected = 20 * np.log10(np.pi * 3.2e9 * 1e-12)
    assert expected == pytest.approx(-39.96, abs=0.01)
    assert report.ref_dbc == pytest.approx(expected, abs=0.5)
    assert report.worst_dbc == report.ref_dbc

    doubled = spur_dbc(modulated_edges(2e-12, 0.0), F_REF, F_OUT)
    assert doubled.ref_dbc - report.ref_dbc == pytest.approx(6.02, abs=0.1)


def test_spur_worst_of_either_tone():
    ref_larger = spur_dbc(modulated_edges(1e-12, 0.25e-12), F_REF, F_OUT)
    assert ref_larger.ref_dbc == pytest.approx(-39.96, abs=0.5)
    assert ref_larger.half_ref_dbc == pytest.approx(-39.96 - 12.04, abs=0.5)
    assert ref_larger.worst_dbc == ref_larger.ref_dbc

    half_larger = spur_dbc(modulated_edges(0.25e-12, 1e-12), F_REF, F_OUT)
    assert half_larger.half_ref_dbc == pytest.approx(-39.96, abs=0.5)
    assert half_larger.ref_dbc == pytest.approx(-39.96 - 12.04, abs=0.5)
    assert half_larger.worst_dbc == half_larger.half_ref_dbc


def test_spur_rejects_bad_input():
    with pytest.raises(MeasureError, match="whole or half"):
        spur_dbc(modulated_edges(1e-12, 0.0), F_REF, 3.3e9)
    with pytest.raises(MeasureError, match="two reference periods"):
        spur_dbc(modulated_edges(1e-12, 0.0, count=15), F_REF, F_OUT)
    with pytest.raises(MeasureError, match="increase"):
        spur_dbc(modulated_edges(1e-12, 0.0)[::-1], F_REF, F_OUT)


# power

def test_power_of_constant_draw():
    t = np.linspace(0, 10e-9, 1001)
    assert power_mw(t, np.full(t.size, -1e-3), 0.7, 1e-9, 9e-9) == pytest.approx(0.7, rel=1e-9)
    assert power_mw(t, np.full(t.size, 1e-3), 0.7, 1e-9, 9e-9) == pytest.approx(-0.7, rel=1e-9)


def test_power_window_selects_data():
    t = np.linspace(0, 10e-9, 10001)
    current = np.where(t < 5e-9, -1e-3, -3e-3) + 0.5e-3 * np.sin(2 * np.pi * 1e9 * t)
    assert power_mw(t, current, 0.7, 1e-9, 4e-9) == pytest.approx(0.7, rel=1e-3)
    assert power_mw(t, current, 0.7, 6e-9, 9e-9) == pytest.approx(2.1, rel=1e-3)
    assert power_mw(t, current, 0.7, 3e-9, 7e-9) == pytest.approx(1.4, rel=1e-3)


@pytest.mark.parametrize("window", [(-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 5e-9), (6e-9, 4e-9)])
def test_power_rejects_window_outside_data(window):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        power_mw(t, np.full(t.size, -1e-3), 0.7, *window)


# step response agreement

def step_responses(step, bumps, model_reversal=12, circuit_reversal=12, length=40):
    k = np.arange(length)
    model = step * np.exp(-k / 8)
    circuit = model.copy()
    for index, share in bumps.items():
        circuit[index] += share * step
    model_early = k >= model_reversal
    circuit_early = k >= circuit_reversal
    return model, model_early, circuit, circuit_early


@pytest.mark.parametrize("bumps", [{5: 0.02, 9: -0.03}, {5: -0.03, 9: 0.02}])
@pytest.mark.parametrize("step", [50e-12, -50e-12])
def test_step_error_percent(bumps, step):
    agreement = step_error_pct(*step_responses(step, bumps), step)
    assert agreement.error_pct == pytest.approx(3.0, abs=1e-9)
    assert agreement.window == 15


@pytest.mark.parametrize("model_reversal, circuit_reversal", [(6, 12), (12, 6)])
def test_step_error_window_ends_at_the_earlier_reversal(model_reversal, circuit_reversal):
    inside = step_responses(50e-12, {8: 0.05, 9: 0.5}, model_reversal, circuit_reversal)
    agreement = step_error_pct(*inside, 50e-12)
    assert agreement.window == 9
    assert agreement.error_pct == pytest.approx(5.0, abs=1e-9)
    later = step_responses(50e-12, {8: 0.05, 9: 0.5}, model_reversal + 1, circuit_reversal + 1)
    assert step_error_pct(*later, 50e-12).error_pct == pytest.approx(50.0, abs=1e-9)


def test_step_error_rejects_bad_records():
    model, model_early, circuit, circuit_early = step_responses(50e-12, {})
    with pytest.raises(MeasureError, match="nonzero"):
        step_error_pct(model, model_early, circuit, circuit_early, 0.0)
    with pytest.raises(MeasureError, match="neither record"):
        step_error_pct(model, np.zeros(40, bool), circuit, np.zeros(40, bool), 50e-12)
    with pytest.raises(MeasureError, match="holds 13"):
        step_error_pct(model[:13], model_early[:13], circuit, circuit_early, 50e-12)
    with pytest.raises(MeasureError, match="decisions"):
        step_error_pct(model, model_early[:30], circuit, circuit_early, 50e-12)
    with pytest.raises(MeasureError, match="NaN"):
        step_error_pct(np.full(40, np.nan), model_early, circuit, circuit_early, 50e-12)


# windowed means and frequency

def test_mean_over_a_step():
    t = np.linspace(0, 10e-9, 1001)
    values = np.where(t < 4e-9, 1.0, 3.0)
    assert mean_over(t, values, 2e-9, 6e-9) == pytest.approx(2.0, abs=0.01)
    assert mean_over(t, values, 5e-9, 9e-9) == pytest.approx(3.0, rel=1e-12)
    with pytest.raises(MeasureError):
        mean_over(t, values, 6e-9, 2e-9)
    with pytest.raises(MeasureError):
        mean_over(t, values[:-1], 2e-9, 6e-9)


def test_frequency_over_counts_whole_cycles():
    edges = 0.13e-9 + np.arange(40) / 3.2e9
    frequency, first, last = frequency_over(edges, 1e-9, 5e-9)
    assert frequency == pytest.approx(3.2e9, rel=1e-12)
    assert first >= 1e-9 and last <= 5e-9
    assert (last - first) * 3.2e9 == pytest.approx(round((last - first) * 3.2e9), abs=1e-9)
    with pytest.raises(MeasureError, match="at least 3"):
        frequency_over(edges, 1e-9, 1.5e-9)
    with pytest.raises(MeasureError, match="increase"):
        frequency_over(edges[::-1], 1e-9, 5e-9)


# proportional current timing

def held_currents(share, steps=(0, 4e-6, -4e-6, 8e-6, -8e-6, 0)):
    edges = 1e-9 + np.arange(len(steps)) * T_REF
    t = np.arange(0, edges[-1] + T_REF, 1e-12)
    current = np.full(t.size, 20e-6)
    for edge, level in zip(edges, steps):
        current[t >= edge + share * T_REF] = 20e-6 + level
    return t, current, edges


@pytest.mark.parametrize("share", [0.2, 0.45])
def test_delay_fraction_of_a_delayed_step(share):
    assert delay_fraction(*held_currents(share), T_REF) == pytest.approx(share, abs=0.002)


def test_delay_fraction_needs_a_step():
    t, _, edges = held_currents(0.3)
    with pytest.raises(MeasureError, match="never steps"):
        delay_fraction(t, np.full(t.size, 20e-6), edges, T_REF)


# integral path

def integral_path(start=592, balance=596.0, settle_at=12, updates=40, late=True):
    codes = np.concatenate((np.linspace(start, balance, settle_at), np.full(updates - settle_at, balance)))
    gain_steps = np.minimum(np.arange(updates) // 4, 3)
    early = np.arange(updates) % 2 == 0 if late else np.ones(updates, bool)
    return codes, gain_steps, early


def test_integral_report_settled_path():
    codes, gain_steps, early = integral_path()
    report = integral_report(codes, gain_steps, early, 592, 596.0, 20)
    assert report.reasons == []
    assert report.movement == pytest.approx(4.0)
    assert report.settled == 12
    assert report.late_share == pytest.approx(0.5)


@pytest.mark.parametrize("start", [592, 600])
def test_integral_report_code_moving_away(start):
    away = 2 * start - 596
    codes, gain_steps, early = integral_path(start=start, balance=away)
    report = integral_report(codes, gain_steps, early, start, 596.0, 20)
    assert any("away" in reason for reason in report.reasons)
    assert report.movement == pytest.approx(away - start)
    # a run that starts on its balance is judged without it
    unjudged = integral_report(codes, gain_steps, early, start, None, 20)
    assert not any("away" in reason for reason in unjudged.reasons)
    assert unjudged.movement == pytest.approx(away - start)


def test_integral_report_late_gain_step():
    codes, gain_steps, early = integral_path()
    gain_steps = np.minimum(np.arange(40) // 8, 3)
    report = integral_report(codes, gain_steps, early, 592, 596.0, 20)
    assert report.settled == 24
    assert any("after the window" in reason for reason in report.reasons)
    never = integral_report(codes, np.zeros(40), early, 592, 596.0, 20)
    assert any("ends at 0" in reason for reason in never.reasons)


@pytest.mark.parametrize("side", [True, False])
def test_integral_report_one_sided_window(side):
    # a window of one sign with a small drift is a code still walking at the final step, not a lock
    codes, gain_steps, _ = integral_path()
    early = np.full(40, side)
    early[:20] = ~early[:20]
    report = integral_report(codes, gain_steps, early, 592, 596.0, 20)
    reason = "early" if side else "late"
    assert any(f"every decision of the window reads {reason}" in text for text in report.reasons)
    # one decision of the other sign at either end of the window is enough
    for index in (20, 39):
        turned = early.copy()
        turned[index] = not side
        assert integral_report(codes, gain_steps, turned, 592, 596.0, 20).reasons == []


def test_integral_report_rejects_short_or_unequal_records():
    codes, gain_steps, early = integral_path()
    with pytest.raises(MeasureError):
        integral_report(codes[:10], gain_steps[:10], early[:10], 592, 596.0, 20)
    with pytest.raises(MeasureError):
        integral_report(codes, gain_steps[:-1], early, 592, 596.0, 20)


# proportional path

def proportional_points(gain=37.7e3, offset=2e-12, idle=27e-6, bend_from=None):
    errors = np.array([0, 30, -30, 60, -60, 100, -100, 200, -200, 300, -300, 400, -400]) * 1e-12
    current = idle + gain * (errors - offset)
    if bend_from is not None:
        over = np.abs(errors) >= bend_from
        current[over] = idle + gain * 0.7 * (errors[over] - offset)
    return errors, current


def test_proportional_fit_known_line():
    errors, current = proportional_points()
    fit = proportional_fit(errors, current, 27e-6)
    assert fit.gain == pytest.approx(37.7e3, rel=1e-6)
    assert fit.offset == pytest.approx(2e-12, abs=1e-15)
    assert fit.gain_early == pytest.approx(37.7e3, rel=1e-6)
    assert fit.gain_late == pytest.approx(37.7e3, rel=1e-6)
    assert fit.linear == pytest.approx(398e-12)


def test_proportional_fit_sign_of_gain_and_offset():
    errors, current = proportional_points(gain=-37.7e3, offset=-5e-12)
    fit = proportional_fit(errors, current, 27e-6)
    assert fit.gain < 0
    assert fit.offset == pytest.approx(-5e-12, abs=1e-15)


def test_proportional_fit_finds_the_bend():
    errors, current = proportional_points(bend_from=300e-12)
    assert proportional_fit(errors, current, 27e-6).linear == pytest.approx(198e-12)


@pytest.mark.parametrize("early, late", [(30e3, 40e3), (40e3, 30e3)])
def test_proportional_fit_gain_of_each_side(early, late):
    errors = np.array([0, 0, 50, -50, 100, -100, 200, -200, 400, -400]) * 1e-12 + 0.4e-12
    offset = 3e-12
    current = 27e-6 + np.where(errors < offset, early, late) * (errors - offset)
    fit = proportional_fit(errors, current, 27e-6)
    assert fit.gain_early == pytest.approx(early, rel=1e-3)
    assert fit.gain_late == pytest.approx(late, rel=1e-3)
    assert fit.offset == pytest.approx(offset, abs=0.06e-12)
    assert fit.linear == pytest.approx(397.4e-12, abs=0.1e-12)


def expansive_points(offset, knee=None):
    """The bench's errors on a mildly expansive path: against the lines fitted within 110 ps, the
    +-50 ps points fall about 9 and 11 % short and the +-200 and +-400 ps points lie 8 to 11 % beyond.
    With a knee on one side, the current there stays flat beyond 250 ps."""
    errors = np.array([0, 0, 50, -50, 100, -100, 200, -200, 400, -400]) * 1e-12
    scale = np.array([1, 1, 0.895, 0.86, 1, 1, 1.06, 1.06, 1.075, 1.075])
    current = 27e-6 + 37.7e3 * scale * (errors - offset)
    if knee is not None:
        clipped = errors == (400e-12 if knee == "late" else -400e-12)
        current[clipped] = 27e-6 + 37.7e3 * 1.06 * (np.sign(errors[clipped]) * 250e-12 - offset)
    return errors, current


def off_line_pct(errors, current, fit):
    x = errors - fit.offset
    return ((current - 27e-6) / (np.where(x < 0, fit.gain_early, fit.gain_late) * x) - 1) * 100


def test_proportional_fit_expansive_path_is_linear():
    errors, current = expansive_points(0.3e-12)
    fit = proportional_fit(errors, current, 27e-6)
    off = off_line_pct(errors, current, fit)
    assert np.all((off[2:4] < -7) & (off[2:4] > -12))
    assert np.all((off[6:] > 5) & (off[6:] < 11)) and off[8:].max() > 10
    assert fit.linear == pytest.approx(400e-12, abs=1e-12)


def test_proportional_fit_range_does_not_hang_on_the_offset():
    # true offsets chosen so that the fitted ones come to about +1 and -1 ps
    ranges = []
    for offset, outside in ((1.3e-12, -50e-12), (-0.7e-12, 50e-12)):
        errors, current = expansive_points(offset)
        fit = proportional_fit(errors, current, 27e-6)
        assert abs(fit.offset) == pytest.approx(1e-12, abs=0.1e-12)
        assert abs(outside - fit.offset) > 50e-12 > abs(-outside - fit.offset)
        ranges.append(fit.linear)
    assert ranges[0] == pytest.approx(ranges[1], abs=0.1e-12)
    assert ranges[0] == pytest.approx(399e-12, abs=0.1e-12)


@pytest.mark.parametrize("side", ["early", "late"])
def test_proportional_fit_clip_ends_the_range_on_its_side(side):
    errors, current = expansive_points(1.3e-12, knee=side)
    fit = proportional_fit(errors, current, 27e-6)
    reach = 200e-12 + (fit.offset if side == "early" else -fit.offset)
    assert fit.linear == pytest.approx(reach, abs=0.01e-12)


def test_proportional_fit_refuses_flat_or_short_input():
    errors, _ = proportional_points()
    with pytest.raises(MeasureError):
        proportional_fit(errors, np.full(errors.size, 27e-6), 27e-6)
    with pytest.raises(MeasureError):
        proportional_fit([0, 1e-12], [1e-6, 2e-6], 1e-6)
    with pytest.raises(MeasureError):
        proportional_fit(errors, np.full(errors.size, np.nan), 27e-6)


# output cycles per update

def test_cycles_per_update_with_an_edge_on_the_reference():
    t_out = np.arange(200) * (T_REF / 8)
    t_ref = np.array([0.3, 1.3, 2.3, 3.3]) * T_REF
    assert np.allclose(cycles_per_update(t_out, t_ref), 8.0)
    assert list(cycle_counts(t_out, np.array([1, 2, 3]) * T_REF)) == [8, 8]
    faster = np.arange(200) * (T_REF / 9)
    assert np.allclose(cycles_per_update(faster, t_ref), 9.0)


def test_cycles_per_update_counts_fractions():
    t_out = np.arange(100) * (T_REF / 8.25)
    assert np.allclose(cycles_per_update(t_out, np.array([1.0, 2.0, 3.0]) * T_REF), 8.25)


def test_cycles_per_update_refuses_reference_outside_output():
    t_out = np.arange(20) * (T_REF / 8)
    with pytest.raises(MeasureError):
        cycles_per_update(t_out, np.array([1.0, 2.0, 3.0]) * T_REF)


def test_frequency_step_error_is_a_share_of_the_circuits_largest_error():
    circuit = np.array([0, 10, 20, 30, 20, 10, 0, -5, -5, -5]) * 1e-12
    early = np.array([0, 0, 0, 0, 0, 0, 0, 1, 1, 1], bool)
    model = circuit * 1.1
    agreement = frequency_step_error_pct(model, early, circuit, early, latency=2)
    # first reversal at 7, so the window holds 10 updates and the largest difference is 3 ps of 30 ps
    assert agreement.window == 10
    assert agreement.error_pct == pytest.approx(10.0)

    # the circuit's record sets the scale, so swapping the records changes the figure
    assert frequency_step_error_pct(circuit, early, model, early, latency=2).error_pct == pytest.approx(100 * 3 / 33)


def test_frequency_step_error_refuses_a_flat_or_garbled_record():
    early = np.array([0, 0, 1, 1, 1, 1], bool)
    with pytest.raises(MeasureError):
        frequency_step_error_pct(np.zeros(6), early, np.zeros(6), early)
    with pytest.raises(MeasureError):
        frequency_step_error_pct(np.full(6, np.nan), early, np.ones(6) * 1e-12, early)
    with pytest.raises(MeasureError):
        frequency_step_error_pct(np.ones(6) * 1e-12, early[:4], np.ones(6) * 1e-12, early)
