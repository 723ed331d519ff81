import numpy as np
import pytest

from tayra import parameters, spice
from tayra.measure import MeasureError

VDD = 0.7
STEP = 1.5e-9
SETTLE = 0.45e-9


def stepped_clock(frequencies, start=1e-9, step=STEP, resolution=1e-12):
    """A sine clock whose frequency jumps to frequencies[k] at start + k step, with continuous phase."""
    t = np.arange(0, start + len(frequencies) * step + resolution, resolution)
    index = np.clip(((t - start) // step).astype(int), 0, len(frequencies) - 1)
    rate = np.asarray(frequencies)[index]
    phase = np.cumsum(rate) * resolution
    return t, VDD / 2 * (1 + np.sin(2 * np.pi * phase)), start + step * np.arange(len(frequencies))


def test_step_frequencies_known_steps():
    expected = [2.0e9, 3.3e9, 2.6e9, 5.1e9]
    t, v, starts = stepped_clock(expected)
    found = parameters.step_frequencies(t, v, starts, STEP, SETTLE, VDD / 2)
    assert found == pytest.approx(expected, rel=2e-4)


def test_step_frequencies_needs_two_edges_a_step():
    t, v, starts = stepped_clock([2.0e9, 3.0e9])
    with pytest.raises(MeasureError, match="fewer than two"):
        parameters.step_frequencies(t, v, starts, STEP, STEP - 0.2e-9, VDD / 2)


def test_step_frequencies_refuses_a_short_record():
    t, v, starts = stepped_clock([2.0e9, 3.0e9, 4.0e9])
    keep = t < starts[-1] + 0.5e-9
    with pytest.raises(MeasureError, match="record ends"):
        parameters.step_frequencies(t[keep], v[keep], starts, STEP, SETTLE, VDD / 2)


def test_step_means_known_levels():
    t = np.linspace(0, 4e-9, 4001)
    values = np.where(t < 2.5e-9, 1e-3, 3e-3)
    means = parameters.step_means(t, values, np.array([1e-9, 2.5e-9]), STEP, SETTLE)
    assert means == pytest.approx([1e-3, 3e-3], rel=1e-3)


def dac_points(weights, gain=5e12, zero_current=0.5e-3, f_zero=2.7e9, noise=None):
    currents = np.array([zero_current, *[zero_current + weight for weight in weights]])
    frequencies = f_zero + gain * (currents - zero_current)
    if noise is not None:
        frequencies = frequencies + noise
    return frequencies, currents


WEIGHTS = [0.18e-6 * (1 << bit) for bit in range(10)]


def test_dac_curve_bit_weights():
    frequencies, currents = dac_points(WEIGHTS)
    f_zero, steps, gain = parameters.dac_curve(frequencies, currents)
    assert f_zero == pytest.approx(2.7e9, rel=1e-9)
    assert gain == pytest.approx(5e12, rel=1e-9)
    assert steps == pytest.approx([5e12 * weight for weight in WEIGHTS], rel=1e-6)


def test_dac_curve_shows_reversed_bits():
    frequencies, currents = dac_points(WEIGHTS[::-1])
    _, steps, _ = parameters.dac_curve(frequencies, currents)
    assert steps[0] > steps[9] * 100
    assert np.argmax(steps) == 0


def test_dac_curve_low_bits_from_current_despite_frequency_noise():
    noise = np.array([2e6, -1e6, 1e6, -2e6, 0, 1e6, -1e6, 0, 2e6, -2e6, 0])
    frequencies, currents = dac_points(WEIGHTS, noise=noise)
    _, steps, _ = parameters.dac_curve(frequencies, currents)
    assert np.all(np.diff(steps) > 0)
    assert steps[0] == pytest.approx(5e12 * WEIGHTS[0], rel=0.02)


def test_dac_curve_refuses_wrong_or_flat_input():
    frequencies, currents = dac_points(WEIGHTS)
    with pytest.raises(MeasureError):
        parameters.dac_curve(frequencies[:-1], currents[:-1])
    with pytest.raises(MeasureError, match="does not move"):
        parameters.dac_curve(frequencies, np.full_like(currents, 1e-4))
    with pytest.raises(MeasureError, match="falls"):
        parameters.dac_curve(frequencies[::-1], currents)
    garbled = frequencies.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasureError):
        parameters.dac_curve(garbled, currents)


def test_temperature_factors_relative_to_own_temperature():
    temperatures, factors = parameters.temperature_factors({125.0: 3.0e9, -40.0: 3.3e9, 25.0: 3.2e9}, 125.0)
    assert temperatures == [-40.0, 25.0, 125.0]
    assert factors == pytest.approx([1.1, 3.2 / 3.0, 1.0])


def test_temperature_factors_refuse_missing_or_bad_points():
    with pytest.raises(MeasureError):
        parameters.temperature_factors({-40.0: 3.3e9, 125.0: 3.0e9}, 25.0)
    with pytest.raises(MeasureError):
        parameters.temperature_factors({25.0: 3.2e9}, 25.0)
    with pytest.raises(MeasureError):
        parameters.temperature_factors({25.0: 3.2e9, 125.0: float("nan")}, 25.0)


def test_nearest_band():
    frequencies = 2e9 * 1.07 ** np.arange(16)
    assert parameters.nearest_band(frequencies) == 7
    assert parameters.nearest_band(frequencies, target=2.0e9) == 0
    with pytest.raises(MeasureError):
        parameters.nearest_band(frequencies[:-1])


def sampler_record(offset, gaps, period=2.5e-9):
    """Reference and feedback clocks with the given gaps, and q high (early) where the gap is below offset."""
    t = np.arange(0, 1e-9 + (len(gaps) + 1) * period, 1e-12)
    edges = 1e-9 + period * np.arange(len(gaps))

    def clock(rises):
        level = np.zeros_like(t)
        for rise in rises:
            level += VDD * np.clip((t - rise) / 20e-12 + 0.5, 0, 1) * np.clip((rise + period / 2 - t) / 20e-12 + 0.5, 0, 1)
        return level

    early = np.zeros_like(t)
    for edge, gap in zip(edges, gaps):
        early[(t >= edge + 30e-12) & (t < edge + period + 30e-12)] = VDD if gap < offset else 0.0
    return {"time": t, "v(ref)": clock(edges), "v(fb)": clock(edges + np.array(gaps)), "v(early)": early}, edges


def test_decision_offset_between_the_bracketing_gaps():
    gaps = parameters.SAMPLER_OFFSETS
    data, edges = sampler_record(2.6e-12, gaps)
    assert parameters.decision_offset(data, edges, VDD) == pytest.approx(2.5e-12, abs=0.05e-12)
    data, edges = sampler_record(-3.4e-12, gaps)
    assert parameters.decision_offset(data, edges, VDD) == pytest.approx(-3.5e-12, abs=0.05e-12)


def test_decision_offset_refuses_one_sided_or_muddled_decisions():
    gaps = parameters.SAMPLER_OFFSETS
    data, edges = sampler_record(40e-12, gaps)
    with pytest.raises(MeasureError, match="same way"):
        parameters.decision_offset(data, edges, VDD)
    data, edges = sampler_record(0.0, gaps)
    data["v(early)"] = VDD - data["v(early)"]
    with pytest.raises(MeasureError, match="once"):
        parameters.decision_offset(data, edges, VDD)
    data, edges = sampler_record(0.0, gaps)
    with pytest.raises(MeasureError):
        parameters.decision_offset(data, edges[:-1], VDD)


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        spice.read_wrdata(tmp_path / "bands.data", ["v(vco_out)"])
    garbled = tmp_path / "codes.data"
    garbled.write_text("0 0.1\n1e-12 0.2 0.3\n")
    with pytest.raises(MeasureError):
        spice.read_wrdata(garbled, ["v(vco_out)"])


def test_corner_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        parameters.Corner.from_environment()


# dac anchors

def dac_measured(compression=0.07, reversed_bits=False):
    """Frequencies and currents of a DAC whose units lose current as the total rises, as the real one does at tt."""
    unit = 0.135e-6

    def current(code):
        if reversed_bits:
            code = int(f"{code:010b}"[::-1], 2)
        ideal = code * unit
        return 398e-6 + ideal * (1 - compression * ideal / (1023 * unit))

    def frequency(code):
        total = current(code)
        return 2.39e9 + 6.3e12 * (total - 398e-6) + 4e15 * (total - 398e-6) ** 2

    anchors = {code: (frequency(code), current(code)) for code in parameters.ANCHOR_CODES}
    fine = {code: (frequency(code), current(code)) for code in parameters.FINE_CODES}
    return {"anchors": anchors, "fine": fine, "idle": 40e-6}, frequency


def test_tuning_from_the_anchors_holds_every_code():
    points, frequency = dac_measured()
    bands = 3.25e9 * 1.07 ** (np.arange(16) - 9.0)
    tuning = parameters.tuning_from(bands, points)
    assert tuning.dac_band == 9
    worst = max(abs(tuning.frequency(9, code, 25.0) - frequency(code)) for code in range(1024))
    assert worst < 0.05e6
    # single bits alone would overstate mid codes, which the anchors correct
    assert tuning.frequency(9, 511, 25.0) < tuning.frequency(9, 512, 25.0)


def test_tuning_from_the_anchors_keeps_reversed_bits():
    points, frequency = dac_measured(reversed_bits=True)
    tuning = parameters.tuning_from(3.25e9 * 1.07 ** (np.arange(16) - 9.0), points)
    for code in (0, 1, 31, 32, 480, 1023):
        assert tuning.frequency(9, code, 25.0) == pytest.approx(frequency(code), rel=2e-3)
    # bit 0 drives the heaviest unit, so the code no longer rises with the frequency
    assert tuning.frequency(9, 1, 25.0) > tuning.frequency(9, 2, 25.0) > tuning.frequency(9, 4, 25.0)


def test_tuning_from_refuses_a_missing_anchor():
    points, _ = dac_measured()
    del points["anchors"][511]
    with pytest.raises(MeasureError, match="511"):
        parameters.tuning_from(3.25e9 * 1.07 ** (np.arange(16) - 9.0), points)


def test_local_gain_over_the_anchors_near_the_code():
    anchors = {code: (3.0e9 + 8e12 * 1e-6 * code / 7, 500e-6 + 1e-6 * code / 7) for code in parameters.ANCHOR_CODES}
    assert parameters.local_gain(anchors, 490) == pytest.approx(8e12)
    # one anchor's current off by 1 uA moves the slope by little, since eight segments share it
    anchors[511] = (anchors[511][0], anchors[511][1] + 1e-6)
    assert parameters.local_gain(anchors, 490) == pytest.approx(8e12, rel=0.03)
    with pytest.raises(MeasureError):
        parameters.local_gain({code: (3.2e9 - 1e6 * code, 500e-6 + 1e-7 * code) for code in parameters.ANCHOR_CODES}, 490)
    with pytest.raises(MeasureError):
        parameters.local_gain({0: (3e9, 5e-4), 31: (3.1e9, 5.1e-4)}, 20)
    with pytest.raises(MeasureError):
        parameters.local_gain({code: (3e9 + code, 5e-4) for code in parameters.ANCHOR_CODES}, 490)


def test_proportional_preset_at_the_code_nearest_the_target():
    points, frequency = dac_measured()
    bands = np.full(16, 1.0) * 3.25e9 * 1.07 ** (np.arange(16) - 9.0)
    tuning = parameters.tuning_from(bands, points)
    preset = parameters.proportional_preset(tuning, points, 25.0)
    nearest = min(range(1024), key=lambda code: abs(frequency(code) - 3.2e9))
    assert abs(preset["code"] - nearest) <= 1
    assert preset["hz_per_amp"] == pytest.approx(parameters.local_gain(points["anchors"], preset["code"]))
    assert preset["i_gm0"] == 40e-6


def test_proportional_preset_on_a_dac_that_never_reaches_the_target():
    points, _ = dac_measured(reversed_bits=True)
    for group in ("anchors", "fine"):
        points[group] = {code: (0.6 * f, i) for code, (f, i) in points[group].items()}
    tuning = parameters.tuning_from(3.25e9 * 1.07 ** (np.arange(16) - 9.0), points)
    preset = parameters.proportional_preset(tuning, points, 25.0)
    assert tuning.frequency(9, preset["code"], 25.0) == max(tuning.frequency(9, code, 25.0) for code in range(1024))


def test_proportional_path_converts_the_held_currents_at_the_preset():
    errors = np.array(parameters.PROPORTIONAL_ERRORS)
    idle = 3e-6
    # 1e5 A/s late and 0.8e5 A/s early about an idle of 3 uA, so the gains differ by side
    held = idle + np.where(errors > 0, 1.0e5, 0.8e5) * errors
    run = {"band": 9, "code": 512, "errors": errors.tolist(), "held": held.tolist(), "d": 0.12}
    path = parameters.proportional_path(run, {"i_gm0": idle, "hz_per_amp": 2e12})
    assert path["kp_late"] == pytest.approx(2e17, rel=1e-3)
    assert path["kp_early"] == pytest.approx(1.6e17, rel=1e-3)
    assert path["e_pfd"] == pytest.approx(0.0, abs=0.5e-12)
    assert path["d"] == 0.12

    # the idle current of the dac runs sets the zero, so a wrong idle shows as an offset
    shifted = parameters.proportional_path(run, {"i_gm0": idle + 5e-6, "hz_per_amp": 2e12})
    assert shifted["e_pfd"] > 40e-12


def test_proportional_path_refuses_a_garbled_run():
    run = {"band": 9, "code": 512, "errors": [0.0, float("nan"), 50e-12], "held": [1e-6, 2e-6, 3e-6], "d": 0.1}
    with pytest.raises(MeasureError):
        parameters.proportional_path(run, {"i_gm0": 1e-6, "hz_per_amp": 2e12})
    with pytest.raises(KeyError):
        parameters.proportional_path({"errors": [0.0]}, {"i_gm0": 1e-6, "hz_per_amp": 2e12})


@pytest.mark.parametrize("text, n", [(None, 8), ("6", 6), ("10", 10), (" 7 ", 7)])
def test_divide_ratio_from_the_environment(text, n):
    environment = {} if text is None else {parameters.DIVIDE_VARIABLE: text}
    assert parameters.divide_ratio(environment) == n


@pytest.mark.parametrize("text", ["5", "11", "8.0", "eight", "", "-8"])
def test_divide_ratio_outside_the_range_or_garbled(text):
    with pytest.raises(SystemExit, match="N must be a whole number from 6 to 10"):
        parameters.divide_ratio({parameters.DIVIDE_VARIABLE: text})
