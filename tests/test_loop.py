import re
from pathlib import Path

import numpy as np
import pytest

from tayra import decks, loop, measure, model, parameters, spice
from tayra.measure import MeasureError

VDD = 0.7
T_REF = loop.T_REF
N = 8


def square(t, edges, high):
    """A full-swing clock with 4 ps ramps, rising at each edge and high for the given time."""
    edges = np.asarray(edges)
    index = np.searchsorted(edges, t + 2e-12) - 1
    since = np.where(index >= 0, t - edges[np.maximum(index, 0)], -1.0)
    rising = np.clip(since / 4e-12 + 0.5, 0, 1)
    falling = np.clip((since - high) / 4e-12 + 0.5, 0, 1)
    return VDD * np.where(index >= 0, rising - falling, 0.0)


def levels(t, values, times):
    """A bit-level waveform per node, holding values[k] from times[k] on."""
    index = np.clip(np.searchsorted(times, t, side="right") - 1, 0, len(values) - 1)
    return np.asarray(values)[index]


def recorded_run(error=3e-12, updates=30, drift=0.0, ref_start=1e-9, codes=None, gain_steps=None, turned=3):
    t = np.arange(0, ref_start + (updates + 1) * T_REF, 1e-12)
    ref = ref_start + np.arange(updates + 1) * T_REF
    fb = ref + error + drift * np.arange(updates + 1)
    out_period = T_REF / N
    out = np.arange(0.1e-9, t[-1], out_period)
    data = {
        "time": t,
        "v(xcore.ref)": square(t, ref, T_REF / 2),
        "v(xcore.fb)": square(t, fb, T_REF / 2),
        "v(xcore.vco_out)": square(t, out, out_period / 2),
        "v(clk_out)": square(t, out + 15e-12, out_period / 2),
        # one sign from the error's, turned over the last updates as a locked loop's decisions turn
        "v(early)": levels(t, VDD * ((error < 0) ^ (np.arange(updates + 1) >= updates - turned)), ref),
        "i(vdd)": np.full_like(t, -3e-3),
        loop.CONTROL_DIODE: np.full_like(t, -0.6e-3),
    }
    codes = np.minimum(595 + np.arange(updates + 1), 599) if codes is None else np.asarray(codes)
    gain_steps = np.minimum(np.arange(updates + 1) // 2, 4) if gain_steps is None else np.asarray(gain_steps)
    for i in range(10):
        data[f"v(code{i})"] = levels(t, VDD * (codes.astype(int) >> i & 1), ref)
    for i in range(3):
        data[f"v(gain{i})"] = levels(t, VDD * (gain_steps.astype(int) >> i & 1), ref)
    return data, ref_start


def analysed(data, start, start_code=595, balance=599.3):
    return loop.analyse(data, VDD, start, start_code, balance, N)


def test_analyse_steady_late_loop():
    data, start = recorded_run(error=3e-12)
    figures, trace = analysed(data, start)
    assert figures["locked"] == 1, figures["reason"]
    assert figures["final_error_ps"] == pytest.approx(3.0, abs=0.05)
    assert figures["first_error_ps"] == pytest.approx(3.0, abs=0.05)
    assert figures["power_mw"] == pytest.approx(2.1, rel=1e-3)
    assert figures["late_share"] == pytest.approx(0.85)
    assert set(trace["counts"]) == {8}
    assert trace["code"][0] == 595
    assert trace["code"][-1] == 599
    assert figures["code_change_lsb"] == pytest.approx(4.0)
    assert figures["gain_settled_update"] == 8
    assert trace["gain_step"][:10] == [0, 0, 1, 1, 2, 2, 3, 3, 4, 4]


def test_analyse_sign_of_an_early_loop():
    data, start = recorded_run(error=-4e-12)
    figures, _ = analysed(data, start)
    assert figures["final_error_ps"] == pytest.approx(-4.0, abs=0.05)
    assert figures["late_share"] == pytest.approx(0.15)


def test_analyse_rejects_a_one_sided_window():
    data, start = recorded_run(error=3e-12, turned=0)
    figures, _ = analysed(data, start)
    assert figures["locked"] == 0
    assert "every decision of the window reads late" in figures["reason"]


def test_analyse_rejects_a_drifting_or_distant_loop():
    data, start = recorded_run(error=0.0, drift=1e-12)
    assert analysed(data, start)[0]["locked"] == 0
    data, start = recorded_run(error=40e-12)
    assert analysed(data, start)[0]["locked"] == 0


def test_analyse_rejects_a_code_moving_away_from_balance():
    data, start = recorded_run(codes=np.maximum(595 - np.arange(31), 591))
    figures, _ = analysed(data, start)
    assert figures["locked"] == 0
    assert "away from its balance" in figures["reason"]
    assert figures["code_change_lsb"] < 0


def test_analyse_rejects_a_late_gain_step():
    data, start = recorded_run(gain_steps=np.minimum(np.arange(31) // 4, 4))
    figures, _ = analysed(data, start)
    assert figures["locked"] == 0
    assert "after the window" in figures["reason"]


def test_analyse_fails_on_a_missing_vector():
    data, start = recorded_run()
    del data["v(xcore.fb)"]
    with pytest.raises(KeyError):
        analysed(data, start)
    data, start = recorded_run()
    data["v(xcore.fb)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        analysed(data, start)


def test_early_edges_lead_the_feedback():
    feedback = np.array([0.02e-9, 0.4e-9, 0.7e-9, 2.45e-9])
    early = loop.early_edges(feedback, 52e-12)
    assert early[0] == pytest.approx(0.04e-9)
    assert early[1:] == pytest.approx([0.4e-9 - 52e-12, 0.7e-9 - 52e-12, 2.45e-9 - 52e-12])
    assert loop.early_edges(np.array([0.005e-9]), 52e-12) == []


def test_pwl_clock_edges_and_short_gaps():
    text = decks.pwl_clock("v1", "n1", [1e-9, 1.3e-9, 3.8e-9], VDD, 6e-9)
    values = [float(word) for word in text[text.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert all(b > a for a, b in zip(times, times[1:]))
    rising = [t for t, v, w in zip(times, levels, levels[1:]) if v == 0 and w == VDD]
    assert rising == pytest.approx([0.99e-9, 1.29e-9, 3.79e-9])
    with pytest.raises(SystemExit):
        decks.pwl_clock("v1", "n1", [1e-9, 1.01e-9], VDD, 6e-9)


def test_settled_update_follows_the_wrapper():
    # 20 updates at the final step from update 5, the decision turned at update 30 and seen two updates later
    steps = [3] * 5 + [4] * 60
    early = [False] * 30 + [True] * 35
    assert loop.settled_update(steps, early, window=20, after=2, latency=2) == 34
    # a reversal before the window is full waits for the window
    assert loop.settled_update(steps, [False] * 8 + [True] * 57, window=20, after=2, latency=2) == 24
    # one-sided at the final step, or a step that leaves the final value, never settles
    assert loop.settled_update(steps, [False] * 65) is None
    assert loop.settled_update([4] * 15 + [2] + [4] * 25, [False] * 10 + [True] * 31) is None
    # a run that starts at the final step: the synchroniser's empty updates are no decision, so early alone never settles
    assert loop.settled_update([4] * 40, [True] * 40) is None
    assert loop.settled_update([4] * 40, [True] * 10 + [False] * 30, window=20, after=2, latency=2) == 19
    # a reversal seen within the skip does not count, and the first decision is taken where the skip ends
    steps = [4] * 60
    assert loop.settled_update(steps, [False] * 10 + [True] * 50, window=20, after=12, latency=2, skip=15) is None
    assert loop.settled_update(steps, [False] * 10 + [True] * 50, window=20, after=12, latency=2, skip=0) == 24
    assert loop.settled_update(steps, [False] * 10 + [True] * 20 + [False] * 30, window=20, after=12, latency=2, skip=15) == 44
    assert loop.planned_cap(steps, [False] * 10 + [True] * 20 + [False] * 30, margin=5, skip=15) == 44 + 1 + 5
    steps = [3] * 5 + [4] * 60
    # the default waits loop.AFTER_REVERSAL updates after the reversal is seen
    assert loop.planned_cap(steps, early, margin=48) == 32 + loop.AFTER_REVERSAL + 1 + 48
    with pytest.raises(MeasureError):
        loop.planned_cap(steps, [False] * 65)
    with pytest.raises(MeasureError):
        loop.settled_update(steps, early[:-1])


def test_projected_minutes_from_known_rates():
    assert loop.projected_minutes(3.0, 120, 7.5) == pytest.approx(18.0)
    assert loop.projected_minutes(6.0, 120, 15.0) == pytest.approx(36.0)
    for bad in ((3.0, 0, 7.5), (3.0, 120, 0.0), (-1.0, 120, 7.5), (float("nan"), 120, 7.5)):
        with pytest.raises(MeasureError):
            loop.projected_minutes(*bad)


def test_loop_gain_and_proportional_figures():
    assert loop.loop_gain(1.6e17, 3.2e9) == pytest.approx(0.125)
    assert loop.loop_gain(1.6e17, 2.4e9) == pytest.approx(0.125 * 4 / 3)
    fit = measure.ProportionalFit(gain=40e3, offset=2e-12, linear=200e-12, gain_early=36e3, gain_late=44e3)
    figures = parameters.proportional_figures(fit, 0.4, 2.0e12, [0.0], [1e-6])
    assert figures["kp_early"] == pytest.approx(7.2e16)
    assert figures["kp_late"] == pytest.approx(8.8e16)
    assert loop.asymmetry_pct(figures["kp_early"], figures["kp_late"]) == pytest.approx(20.0)
    assert loop.asymmetry_pct(figures["kp_late"], figures["kp_early"]) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        parameters.proportional_figures(fit, 0.4, -2.0e12, [0.0], [1e-6])


def test_stepped_bits_hold_each_value():
    lines = decks.stepped_bits("c", [512, 256], 10, VDD, [2.5e-9])
    sources = {line.split()[0]: line for line in lines if line.startswith("v")}
    assert sources["vc9_src"].endswith("pwl(0 0.7 2.49e-09 0.7 2.51e-09 0)")
    assert sources["vc8_src"].endswith("pwl(0 0 2.49e-09 0 2.51e-09 0.7)")
    assert "rc0 c0_src c0 200" in lines
    with pytest.raises(ValueError):
        decks.stepped_bits("c", [512, 256], 10, VDD, [])


def test_start_states_idle_pfd_only_where_asked():
    runs = parameters.Runs.__new__(parameters.Runs)
    runs.corner = decks.Corner("ff", 0.735, -40.0, Path("h"), Path("n"), Path("f"))
    (core,) = runs.start_states("xcore.", pfd={"upb": 1, "dni": 0})
    assert core.startswith(".ic v(xcore.xvco.ring1)=0 ")
    assert core.endswith("v(xcore.xdivider.r6)=0 v(xcore.xpfd.upb)=0.735 v(xcore.xpfd.dni)=0")
    (path,) = runs.start_states(divider=False, pfd=parameters.PFD_IDLE)
    assert path == ".ic v(xvco.ring1)=0 v(xpfd.upi)=0 v(xpfd.dni)=0"
    (oscillator,) = runs.start_states()
    assert "xpfd" not in oscillator and "xdivider.q1" in oscillator


def test_settled_level_of_a_rippling_node():
    t = np.arange(0, 3 * T_REF, 1e-12)
    ripple = 0.47 + 0.01 * np.sin(2 * np.pi * t / T_REF)
    assert parameters.settled_level(t, ripple, [T_REF, 2 * T_REF, 3 * T_REF - 1e-12], "vd") == pytest.approx(0.47, abs=1e-4)


def test_settled_level_still_moving():
    t = np.arange(0, 3 * T_REF, 1e-12)
    rising = 0.47 + 2e-3 * t / T_REF
    with pytest.raises(MeasureError, match="vd moved by 2.00 mV"):
        parameters.settled_level(t, rising, [T_REF, 2 * T_REF, 3 * T_REF - 1e-12], "vd")


def test_settled_level_record_too_short():
    t = np.arange(0, 2 * T_REF, 1e-12)
    with pytest.raises(MeasureError):
        parameters.settled_level(t, np.full_like(t, 0.47), [T_REF, 2 * T_REF, 3 * T_REF], "vd")




# run lengths and the comparison on both signs

def test_compared_updates_from_the_first_reversal():
    early = [True, True, True, False, True]
    assert loop.compared_updates(early, latency=2, margin=10) == 3 + 2 + 1 + 10
    assert loop.compared_updates([False, True], latency=2, margin=0) == 4
    with pytest.raises(MeasureError):
        loop.compared_updates([True] * 30)


def flat_parameters():
    tuning = model.Tuning.local(3.2e9, 500, 1.5e6)
    return model.Parameters(tuning, 2e17, 2e17, 400e-12, 0.0, 0.1, 0.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_of_the_model_with_itself_and_a_shifted_run(sign):
    parameters_ = flat_parameters()
    reference = model.Loop(parameters_, N, 0, 496, sign * loop.START_ERROR, 25.0, gain_step=0, from_reset=True).run(40)
    run = {"errors": reference["error"], "early": reference["early"]}
    result, _ = loop.agreement(parameters_, N, 0, 496, 25.0, run, sign)
    assert result.error_pct == pytest.approx(0.0, abs=1e-9)

    # 5 ps off from the third update on is 10 % of the 50 ps step, whichever its sign
    shifted = {"errors": reference["error"] + np.where(np.arange(40) >= 2, 5e-12, 0.0), "early": reference["early"]}
    result, _ = loop.agreement(parameters_, N, 0, 496, 25.0, shifted, sign)
    assert result.error_pct == pytest.approx(10.0, rel=1e-6)


def test_steps_of_both_signs_from_the_integrator_reset():
    # the synchroniser's reset value reads late, so the code rises for two updates before an early step lowers it
    parameters_ = flat_parameters()
    late = model.Loop(parameters_, N, 0, 496, loop.START_ERROR, 25.0, gain_step=0, from_reset=True).run(5)
    early = model.Loop(parameters_, N, 0, 496, -loop.START_ERROR, 25.0, gain_step=0, from_reset=True).run(5)
    assert late["code"].tolist() == [496, 497, 498, 499, 500]
    assert early["code"].tolist() == [496, 497, 498, 497, 496]


def test_analyse_a_run_halted_after_its_gain_settled():
    steps = np.minimum(np.arange(31) // 2, 4)
    data, start = recorded_run(error=1e-12, updates=30, gain_steps=steps, codes=np.full(31, 597))
    figures, _ = analysed(data, start, start_code=593, balance=597.5)
    assert figures["locked"] == 1
    assert figures["gain_settled_update"] == 8
    late = np.minimum(np.arange(31) // 5, 4)
    data, start = recorded_run(error=1e-12, updates=30, gain_steps=late, codes=np.full(31, 597))
    figures, _ = analysed(data, start, start_code=593, balance=597.5)
    assert figures["locked"] == 0 and "after the window" in figures["reason"]


@pytest.mark.parametrize("code, flagged", [(480, 0), (503, 0), (504, 1), (457, 0), (456, 1), (1023, 1), (0, 1)])
def test_runaway_node_reads_the_code_both_ways(tmp_path, code, flagged):
    # the code is 0 until 5 ps, as the bridges hold it at the operating point, and the node is read from 8 ps on
    sources = "\n".join(f"vc{bit} code{bit} 0 pwl(0 0 4p 0 5p {0.7 if code >> bit & 1 else 0})" for bit in range(10))
    deck = loop.runaway_deck(f"runaway probe\n{sources}\n.tran 0.5p 12p 0 0.5p\n.end\n", 480, 0.7, 8e-12)
    spice.run(deck, tmp_path, "probe", 20, osdi=None, commands=[f"wrdata probe.txt v({loop.RUNAWAY_NODE})"])
    data = spice.read_wrdata(tmp_path / "probe.txt", [loop.RUNAWAY_NODE])
    early = data["time"] < 7.9e-12
    assert np.all(data[loop.RUNAWAY_NODE][early] == 0)
    assert data[loop.RUNAWAY_NODE][-1] == pytest.approx(flagged)


def test_feedback_clock_load_counts_both_registers_of_the_counter():
    # the root of the fb clock tree is loaded with one clock pin for each flop of fb_count and fb_gray
    rtl = Path(__file__).resolve().parent.parent / "rtl"
    counter = (rtl / "tayra_freq_count.sv").read_text()
    width = int(re.search(r"parameter int WIDTH = (\d+)", counter).group(1))
    assert re.search(r"tayra_freq_count\s+freq_count\s*\(", (rtl / "tayra_logic.sv").read_text())
    registers = re.search(r"always_ff @\(negedge fb or negedge rst_n\)(.*?)\n  end\n", counter, re.S).group(1)
    assert sorted(set(re.findall(r"(\w+)\s*<=", registers))) == ["fb_count", "fb_gray"]
    assert loop.FB_CLOCK_PINS == 2 * width
    assert 0.46e-15 <= loop.CLOCK_PIN_CAP <= 0.48e-15


# acquisition from the integrator's reset

def acquisition_run(first, decay=0.8, static=20e-12, codes_step=1, updates=18, start=480):
    """Errors decaying from first towards static, and a code that follows the error's sign three updates later."""
    errors = static + (first - static) * decay ** np.arange(updates)
    codes = [start, start + 1, start + 2]
    for error in errors[:updates - 3]:
        codes.append(codes[-1] + codes_step * (1 if error > 0 else -1))
    return {"errors": errors, "code": np.array(codes)}


@pytest.mark.parametrize("first", [-50e-12, 25e-12])
def test_acquisition_of_the_right_sign(first):
    assert loop.acquisition(acquisition_run(first)) is None


@pytest.mark.parametrize("first", [-50e-12, 25e-12])
def test_acquisition_of_the_wrong_sign(first):
    # an inverted decision moves the code against the error
    reason = loop.acquisition(acquisition_run(first, codes_step=-1))
    assert reason is not None and "moved the code by" in reason
    side = "early" if first < 0 else "late"
    assert side in reason


def test_acquisition_near_zero_or_garbled():
    assert "within 10 ps" in loop.acquisition(acquisition_run(5e-12, static=5e-12))
    run = acquisition_run(-50e-12)
    with pytest.raises(MeasureError):
        loop.acquisition({"errors": run["errors"], "code": run["code"][:-2]})
    with pytest.raises(MeasureError):
        loop.acquisition({"errors": run["errors"][:3], "code": run["code"][:3]})


def test_integrator_run_wrapper_bench(tmp_path):
    from tayra import reset_test
    from test_integrator import bench_verdict

    root = Path(__file__).resolve().parent.parent
    sources = [root / "rtl" / "tayra_integrator.sv", loop.RUN_WRAPPER, root / "tests" / "cases" / "tb_checks.sv",
               root / "tests" / "cases" / "tb_integrator_run.sv"]
    output = reset_test.simulate(sources, tmp_path, "tb_integrator_run")
    passed, line = bench_verdict(output)
    assert passed, f"{line}\n{output}"


def test_decay_and_skip_follow_the_loop_gain():
    # 50 ps at a = 0.5: 0.5^5 * 50 = 1.56 ps and 0.5^6 * 50 = 0.78 ps
    assert loop.decay_updates(0.5) == 6
    # a = 0.155, as at ss: 0.845^23 * 50 = 1.04 ps and 0.845^24 * 50 = 0.88 ps
    assert loop.decay_updates(0.155) == 24
    assert loop.decay_updates(0.05) > loop.decay_updates(0.155) > loop.decay_updates(0.5)
    # the window of 20 that ends 12 after the seen reversal starts 7 before it
    assert loop.reversal_skip(0.5) == 6 + 20 - 12 - 1
    for a in (0.0, 1.0, -0.1):
        with pytest.raises(MeasureError):
            loop.decay_updates(a)
    with pytest.raises(MeasureError):
        loop.decay_updates(0.2, step=1e-12, residue=2e-12)
