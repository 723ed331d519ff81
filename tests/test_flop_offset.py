import numpy as np
import pytest

from tayra import flop_offset
from tayra.flop_offset import SPACING, decisions, figures, flip_point, spread
from tayra.measure import MeasureError

PS = 1e-12
VDD = 0.7


def test_flip_point_late_side():
    gaps = np.arange(-5, 6) * PS
    offset, below, above = flip_point(gaps, gaps < 2.3 * PS)
    assert offset == pytest.approx(2.5 * PS)
    assert (below, above) == (pytest.approx(2 * PS), pytest.approx(3 * PS))


def test_flip_point_early_side_in_either_order():
    gaps = np.arange(-5, 6) * PS
    early = gaps < -1.7 * PS
    assert flip_point(gaps, early)[0] == pytest.approx(-1.5 * PS)
    assert flip_point(gaps[::-1], early[::-1])[0] == pytest.approx(-1.5 * PS)


@pytest.mark.parametrize("early", [np.ones(6, bool), np.zeros(6, bool)])
def test_flip_point_never_flips(early):
    with pytest.raises(MeasureError, match="every gap"):
        flip_point(np.arange(6) * PS, early)


def test_flip_point_flips_twice():
    with pytest.raises(MeasureError, match="more than once"):
        flip_point(np.arange(6) * PS, [True, True, False, True, False, False])


def test_flip_point_inverted_decisions():
    with pytest.raises(MeasureError, match="more than once"):
        flip_point(np.arange(6) * PS, [False, False, False, True, True, True])


@pytest.mark.parametrize("gaps, early", [([1e-12, 2e-12], [True]), ([1e-12], [True]), ([np.nan, 1e-12], [True, False])])
def test_flip_point_garbled_input(gaps, early):
    with pytest.raises(MeasureError):
        flip_point(gaps, early)


def test_spread_known_values():
    mean, three_sigma = spread([1 * PS, 2 * PS, 3 * PS, 4 * PS])
    assert mean == pytest.approx(2.5 * PS)
    assert three_sigma == pytest.approx(3 * np.sqrt(5 / 3) * PS)


@pytest.mark.parametrize("offsets", [[], [1e-12], [1e-12, np.inf]])
def test_spread_too_few_or_garbled(offsets):
    with pytest.raises(MeasureError):
        spread(offsets)


def test_figures_take_the_midpoint_of_both_flips():
    flips = {1: {"early": 3 * PS, "late": 1 * PS}, 2: {"early": 2 * PS, "late": -2 * PS}}
    result = figures(flips)
    assert result["flop_offset_mean_ps"] == pytest.approx(1.0)
    assert result["flop_offset_3sigma_ps"] == pytest.approx(3 * np.std([2.0, 0.0], ddof=1))
    assert result["flop_hysteresis_ps"] == pytest.approx(3.0)
    assert result["flop_seeds"] == 2


@pytest.mark.parametrize("flips", [{}, {1: {"early": 1e-12, "late": 0.0}}, {1: {"early": 1e-12}, 2: {"early": 1e-12, "late": 0.0}}])
def test_figures_missing_seed_or_side(flips):
    with pytest.raises(MeasureError):
        figures(flips)


def waveforms(gaps, early):
    """Reference, feedback and q of one flop with 4 ps ramps, one decision each spacing."""
    t = np.arange(0, (len(gaps) + 1) * SPACING, 1e-12)
    edges = flop_offset.FIRST_EDGE + SPACING * np.arange(len(gaps))

    def clock(rises):
        since = t[:, None] - rises[None, :]
        level = np.clip(since / 4e-12 + 0.5, 0, 1) - np.clip((since - SPACING / 2) / 4e-12 + 0.5, 0, 1)
        return VDD * level.sum(axis=1)

    # q takes each decision 50 ps after its reference edge
    index = np.searchsorted(edges + 50e-12, t) - 1
    q = np.where(index >= 0, VDD * np.asarray(early, float)[np.maximum(index, 0)], 0.0)
    return {"time": t, "v(ref)": clock(edges), "v(fb)": clock(edges + np.asarray(gaps)), "v(q)": q}


def test_decisions_read_gap_and_sign():
    gaps = [-20 * PS, 1.5 * PS, 20 * PS, -0.5 * PS]
    early = [True, True, False, False]
    read_gaps, read_early = decisions(waveforms(gaps, early), 4, VDD)
    assert read_gaps == pytest.approx(gaps, abs=0.01 * PS)
    assert read_early.tolist() == early


def test_decisions_missing_edge():
    data = waveforms([-20 * PS, 1.5 * PS, 20 * PS], [True, True, False])
    with pytest.raises(MeasureError, match="3 reference"):
        decisions(data, 4, VDD)


class Flop:
    """A flop whose flip depends on its previous decision, as the sampler's does."""

    def __init__(self, after_early, after_late):
        self.flip = {True: after_early, False: after_late}
        self.previous = False

    def decide(self, gap):
        self.previous = gap < self.flip[self.previous]
        return self.previous


def bisected(flops):
    bench = object.__new__(flop_offset.Bench)
    bench.seeds = tuple(flops)
    bench.times = {}

    def sweep(name, sweeps):
        # the buffers add the same delay to both edges, so the gap at the ports is the one at the sources
        return {seed: (np.array(offsets), np.array([flops[seed].decide(gap) for gap in offsets])) for seed, offsets in sweeps.items()}

    bench.sweep = sweep
    return bench.offsets()


def test_bisection_finds_both_flips():
    flips = bisected({1: Flop(2.3 * PS, 0.2 * PS), 2: Flop(-1.1 * PS, -3.4 * PS)})
    resolution = 2 * flop_offset.BRACKET / 2 ** flop_offset.ROUNDS
    assert flips[1]["early"] == pytest.approx(2.3 * PS, abs=resolution / 2)
    assert flips[1]["late"] == pytest.approx(0.2 * PS, abs=resolution / 2)
    assert flips[2]["early"] == pytest.approx(-1.1 * PS, abs=resolution / 2)
    assert flips[2]["late"] == pytest.approx(-3.4 * PS, abs=resolution / 2)


def test_bisection_flip_outside_the_bracket():
    with pytest.raises(MeasureError, match="every gap"):
        bisected({1: Flop(9 * PS, 8.5 * PS)})


def test_bisection_conditioning_read_wrong():
    with pytest.raises(MeasureError, match="conditioning"):
        bisected({1: Flop(25 * PS, 0.0)})


def test_decisions_undecided_q():
    data = waveforms([-20 * PS, 1.5 * PS], [True, False])
    data["v(q)"] = np.where(data["time"] > 0.3e-9, VDD / 2, data["v(q)"])
    with pytest.raises(MeasureError, match="undecided"):
        decisions(data, 2, VDD)
