import numpy as np
import pytest

from tayra import loop
from tayra.measure import MeasureError

VDD = 0.7
T_REF = loop.T_REF


def square(t, edges, high):
    """A full-swing clock with 4 ps ramps, rising at each edge and high for the given time."""
    edges = np.asarray(edges)
    index = np.searchsorted(edges, t + 2e-12) - 1
    since = np.where(index >= 0, t - edges[np.maximum(index, 0)], -1.0)
    rising = np.clip(since / 4e-12 + 0.5, 0, 1)
    falling = np.clip((since - high) / 4e-12 + 0.5, 0, 1)
    return VDD * np.where(index >= 0, rising - falling, 0.0)


def recorded_run(error=3e-12, updates=24, drift=0.0, ref_start=1e-9):
    t = np.arange(0, ref_start + (updates + 1) * T_REF, 1e-12)
    ref = ref_start + np.arange(updates + 1) * T_REF
    fb = ref + error + drift * np.arange(updates + 1)
    out_period = T_REF / loop.N
    out = np.arange(0.1e-9, t[-1], out_period)
    data = {
        "time": t,
        "v(xcore.ref)": square(t, ref, T_REF / 2),
        "v(xcore.fb)": square(t, fb, T_REF / 2),
        "v(xcore.vco_out)": square(t, out, out_period / 2),
        "v(clk_out)": square(t, out + 15e-12, out_period / 2),
        "v(early)": np.full_like(t, VDD if error < 0 else 0.0),
        "i(vdd)": np.full_like(t, -3e-3),
        loop.CONTROL_DIODE: np.full_like(t, -0.6e-3),
        **{f"v(code{i})": np.full_like(t, VDD if 599 >> i & 1 else 0.0) for i in range(10)},
    }
    return data, ref_start


def test_analyse_steady_late_loop():
    data, start = recorded_run(error=3e-12)
    figures, trace = loop.analyse(data, VDD, start)
    assert figures["locked"] == 1
    assert figures["final_error_ps"] == pytest.approx(3.0, abs=0.05)
    assert figures["first_error_ps"] == pytest.approx(3.0, abs=0.05)
    assert figures["power_mw"] == pytest.approx(2.1, rel=1e-3)
    assert figures["late_share"] == 1.0
    assert set(trace["counts"]) == {8}
    assert trace["code"][0] == 599


def test_analyse_sign_of_an_early_loop():
    data, start = recorded_run(error=-4e-12)
    figures, _ = loop.analyse(data, VDD, start)
    assert figures["final_error_ps"] == pytest.approx(-4.0, abs=0.05)
    assert figures["late_share"] == 0.0


def test_analyse_rejects_a_drifting_or_distant_loop():
    data, start = recorded_run(error=0.0, drift=1e-12)
    assert loop.analyse(data, VDD, start)[0]["locked"] == 0
    data, start = recorded_run(error=40e-12)
    assert loop.analyse(data, VDD, start)[0]["locked"] == 0


def test_analyse_fails_on_a_missing_vector():
    data, start = recorded_run()
    del data["v(xcore.fb)"]
    with pytest.raises(KeyError):
        loop.analyse(data, VDD, start)
    data, start = recorded_run()
    data["v(xcore.fb)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        loop.analyse(data, VDD, start)


def test_start_edges_lead_the_feedback():
    feedback = np.array([0.02e-9, 0.4e-9, 0.7e-9, 2.45e-9, 2.9e-9, 5.4e-9])
    early, first = loop.start_edges(feedback, 2e-12)
    assert first == pytest.approx(2.9e-9 - 52e-12)
    assert early[0] == pytest.approx(0.04e-9)
    assert early[1:] == pytest.approx([0.4e-9 - 52e-12, 0.7e-9 - 52e-12, 2.45e-9 - 52e-12])


def test_start_edges_need_a_feedback_edge_after_the_enable():
    with pytest.raises(SystemExit):
        loop.start_edges(np.array([0.5e-9, 2.0e-9]), 0.0)


def test_pwl_clock_edges_and_short_gaps():
    text = loop.pwl_clock("v1", "n1", [1e-9, 1.3e-9, 3.8e-9], VDD, 6e-9)
    values = [float(word) for word in text[text.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert all(b > a for a, b in zip(times, times[1:]))
    rising = [t for t, v, w in zip(times, levels, levels[1:]) if v == 0 and w == VDD]
    assert rising == pytest.approx([0.99e-9, 1.29e-9, 3.79e-9])
    with pytest.raises(SystemExit):
        loop.pwl_clock("v1", "n1", [1e-9, 1.01e-9], VDD, 6e-9)


def test_predicted_updates():
    assert loop.predicted_updates(0.157) == 14 + loop.WINDOW
    assert loop.predicted_updates(0.3) == 7 + loop.WINDOW


def test_static_levels_bit_order():
    assert loop.static_levels("b", 6, 4, VDD) == ["vb0 b0 0 0", "vb1 b1 0 0.7", "vb2 b2 0 0.7", "vb3 b3 0 0"]
