import numpy as np
import pytest

from tayra import flop_offset, model, parameters
from tayra.measure import MeasureError

VDD = 0.7
PS = 1e-12
F0 = 8 * model.F_REF


def record(flip, gaps, first, spacing, output):
    """Reference and feedback clocks at the given gaps through a flop that reads early (q high) below flip.

    Edges ramp over 4 ps, every clock is high for half the spacing, and q follows 50 ps after each reference edge."""
    time = np.arange(0, first + (len(gaps) + 1) * spacing, 0.5 * PS)
    edges = first + spacing * np.arange(len(gaps))

    def clock(rises):
        since = time[:, None] - rises[None, :]
        level = np.clip(since / (4 * PS) + 0.5, 0, 1) - np.clip((since - spacing / 2) / (4 * PS) + 0.5, 0, 1)
        return VDD * level.sum(axis=1)

    early = np.asarray(gaps) < flip
    index = np.searchsorted(edges + 50 * PS, time) - 1
    q = np.where(index >= 0, VDD * early[np.maximum(index, 0)], 0.0)
    data = {"time": time, "v(ref)": clock(edges), "v(fb)": clock(edges + np.asarray(gaps)), output: q}
    return data, edges.tolist()


def sampler_bench_offset(flip):
    data, edges = record(flip, parameters.SAMPLER_OFFSETS, 1e-9, model.T_REF, "v(early)")
    return parameters.decision_offset(data, edges, VDD)


def flop_bench_offset(flip):
    gaps = [gap for gap in np.arange(-8, 8.5, 1.0) * PS]
    data, _ = record(flip, gaps, flop_offset.FIRST_EDGE, flop_offset.SPACING, "v(q)")
    return flop_offset.flip_point(*flop_offset.decisions(data, len(gaps), VDD))[0]


def measured_model(offset):
    # the model bench builds its parameters so and writes them as JSON for the cocotb runs
    tuning = model.Tuning.local(F0, 512, 1e6)
    kp = 0.15 * F0 / model.T_REF
    built = model.Parameters(tuning, kp, kp, 400 * PS, 0.0, 0.1, offset)
    return model.Parameters.from_json(built.to_json())


def reads_early(parameters_, error):
    plant = model.Plant(parameters_, 8, 25.0, error).update(0, 512, False).early
    loop = model.Loop(parameters_, 8, 0, 512, error, 25.0).integrator.synced
    assert plant == loop
    return plant


@pytest.mark.parametrize("flip, offset, early, late", [
    (2.6 * PS, 2.5 * PS, 1 * PS, 4 * PS),
    (-3.4 * PS, -3.5 * PS, -4 * PS, -3 * PS),
], ids=["late_flip", "early_flip"])
def test_sampler_record_to_model_decision(flip, offset, early, late):
    measured = sampler_bench_offset(flip)
    assert measured == pytest.approx(offset, abs=0.05 * PS)
    parameters_ = measured_model(measured)
    assert reads_early(parameters_, early)
    assert not reads_early(parameters_, late)


@pytest.mark.parametrize("flip, early, late", [(2.6 * PS, 1 * PS, 4 * PS), (-3.4 * PS, -4 * PS, -3 * PS)],
                         ids=["late_flip", "early_flip"])
def test_flop_record_keeps_the_sign(flip, early, late):
    measured = flop_bench_offset(flip)
    assert measured == pytest.approx(flip - 0.1 * PS, abs=0.05 * PS)
    assert np.sign(measured) == np.sign(sampler_bench_offset(flip))
    parameters_ = measured_model(measured)
    assert reads_early(parameters_, early)
    assert not reads_early(parameters_, late)


def test_chain_refuses_a_record_that_never_flips():
    with pytest.raises(MeasureError):
        sampler_bench_offset(40 * PS)
    with pytest.raises(MeasureError):
        flop_bench_offset(40 * PS)
