import dataclasses

import pytest

from tayra import model, model_bench
from tayra.measure import MeasureError

CAP_US = 20.0
HOLD = model_bench.HOLD_UPDATES


def start(locked, lock_us, errors=None, rises=None):
    held = {"hold_errors_ps": [2.5, -1.0] * (HOLD // 2), "hold_rises": [1] * HOLD} if locked else {"hold_errors_ps": [], "hold_rises": []}
    if errors is not None:
        held["hold_errors_ps"] = errors
    if rises is not None:
        held["hold_rises"] = rises
    return {"locked": locked, "lock_us": lock_us, **held}


def test_worst_lock_in_either_order():
    first = {"n6_-40c_0": start(1, 4.2), "n10_125c_3": start(1, 7.9)}
    second = dict(reversed(list(first.items())))
    for results in (first, second):
        lock_us, worst, never, unheld = model_bench.worst_lock(results, CAP_US)
        assert lock_us == 7.9
        assert worst == "n10_125c_3"
        assert (never, unheld) == (0, 0)


def test_a_start_that_never_locks_fails_the_row():
    results = {"n6_-40c_0": start(1, 4.2), "n8_125c_1": start(0, 20.0), "n9_-40c_2": start(1, 6.1)}
    lock_us, worst, never, unheld = model_bench.worst_lock(results, CAP_US)
    assert lock_us >= CAP_US > 10
    assert worst == "n8_125c_1"
    assert (never, unheld) == (1, 0)


def test_an_early_stop_without_lock_still_reads_the_cap():
    lock_us, _, never, _ = model_bench.worst_lock({"n7_125c_0": start(0, 3.0)}, CAP_US)
    assert lock_us == CAP_US
    assert never == 1


def slipping(errors=True):
    # a slow slip after the claim: the error grows 0.4 ps an update, and the rise that it loses at the wrap
    ramp = [0.4 * index for index in range(HOLD)]
    if errors:
        return start(1, 4.0, errors=ramp)
    return start(1, 4.0, rises=[1] * 60 + [0] + [1] * (HOLD - 61))


@pytest.mark.parametrize("slip", [slipping(errors=True), slipping(errors=False)], ids=["error", "rise"])
def test_a_claim_that_does_not_hold_reads_the_cap_in_either_order(slip):
    assert model_bench.lock_time(slip, CAP_US) == (CAP_US, False)
    assert model_bench.lock_time(start(1, 6.1), CAP_US) == (6.1, True)
    first = {"n6_-40c_0": slip, "n8_125c_1": start(1, 6.1)}
    for results in (first, dict(reversed(list(first.items())))):
        lock_us, worst, never, unheld = model_bench.worst_lock(results, CAP_US)
        assert (lock_us, worst, never, unheld) == (CAP_US, "n6_-40c_0", 0, 1)


def test_the_hold_is_judged_at_its_edges():
    assert model_bench.lock_time(start(1, 5.0, errors=[31.0, -31.0] * (HOLD // 2)), CAP_US) == (5.0, True)
    assert model_bench.lock_time(start(1, 5.0, errors=[-31.05] + [0.0] * (HOLD - 1)), CAP_US) == (CAP_US, False)
    assert model_bench.lock_time(start(1, 5.0, rises=[1] * (HOLD - 1) + [2]), CAP_US) == (CAP_US, False)


@pytest.mark.parametrize("garbled", [
    {"hold_errors_ps": None},
    {"hold_rises": [1] * (HOLD - 1)},
    {"hold_errors_ps": [0.0] * (HOLD + 1)},
    {"hold_errors_ps": [float("nan")] + [0.0] * (HOLD - 1)},
    {"hold_errors_ps": ["1.0"] + [0.0] * (HOLD - 1)},
    {"hold_rises": [True] * HOLD},
    {"hold_rises": [1.0] * HOLD},
    {"hold_rises": [-1] + [1] * (HOLD - 1)},
])
def test_a_missing_or_garbled_hold_record_fails(garbled):
    result = start(1, 5.0) | garbled
    with pytest.raises(MeasureError):
        model_bench.lock_time(result, CAP_US)
    with pytest.raises(MeasureError):
        model_bench.worst_lock({"n6_-40c_0": result}, CAP_US)
    del result["hold_rises"]
    with pytest.raises(MeasureError):
        model_bench.lock_time(result, CAP_US)


def test_worst_lock_refuses_empty_or_garbled_results():
    with pytest.raises(MeasureError):
        model_bench.worst_lock({}, CAP_US)
    with pytest.raises(MeasureError):
        model_bench.worst_lock({"n6_-40c_0": start(2, 4.0)}, CAP_US)
    with pytest.raises(MeasureError):
        model_bench.worst_lock({"n6_-40c_0": start(1, float("nan"))}, CAP_US)
    with pytest.raises(KeyError):
        model_bench.worst_lock({"n6_-40c_0": {"locked": 1}}, CAP_US)


def ramp(locked, error_ps, changes=0):
    return {"locked_before": locked, "worst_error_ps": error_ps, "band_changes": changes}


def test_worst_ramp_in_either_order():
    first = {"n6": ramp(1, 12.5, 0), "n8": ramp(1, 18.0, 1)}
    second = dict(reversed(list(first.items())))
    for results in (first, second):
        error, worst, changes = model_bench.worst_ramp(results)
        assert error == 18.0
        assert worst == "n8"
        assert changes == 1


def test_a_ramp_that_starts_unlocked_fails_the_row():
    error, worst, _ = model_bench.worst_ramp({"n6": ramp(1, 12.5), "n10": ramp(0, 4.0)})
    assert error >= 2500
    assert worst == "n10"


def test_worst_ramp_refuses_empty_or_garbled_results():
    with pytest.raises(MeasureError):
        model_bench.worst_ramp({})
    with pytest.raises(MeasureError):
        model_bench.worst_ramp({"n8": ramp(1, float("nan"))})


def parameters(kp_early=3.0e18, kp_late=3.0e18):
    tuning = model.Tuning(2.7e9, [0.00033 * (1 << bit) for bit in range(10)], [1.07 ** band for band in range(16)], 7)
    return model.Parameters(tuning, kp_early, kp_late, 400e-12, 2e-12, 0.08, 1e-12)


def peak(db, hz):
    return {"peak_db": db, "peak_hz": hz}


def test_worst_peaking_in_either_order():
    first = {1e-12: peak(4.6, 8e6), 10e-12: peak(1.6, 3.5e6), 20e-12: peak(-0.2, 0.2e6)}
    for results in (first, dict(reversed(list(first.items())))):
        assert model_bench.worst_peaking(results) == (4.6, 1e-12, 8e6)
    assert model_bench.worst_peaking({5e-12: peak(-0.2, 0.2e6)}) == (-0.2, 5e-12, 0.2e6)


@pytest.mark.parametrize("garbled", [{}, {1e-12: peak(float("nan"), 8e6)}, {float("inf"): peak(1.0, 8e6)}])
def test_worst_peaking_refuses_empty_or_garbled_runs(garbled):
    with pytest.raises(MeasureError):
        model_bench.worst_peaking(garbled)


def test_peaking_runs_at_the_balance_nearest_mid_code():
    p = parameters(kp_early=2.0e17, kp_late=2.1e17)
    results, (band, code) = model_bench.peaking(p, 8, 25.0, amplitudes=(5e-12, 10e-12), frequencies=(1e6, 3.5e6, 50e6))
    points = [point for point in model_bench.balance_points(p.tuning, 25.0) if point[0] == 8]
    assert abs(code - 512) == min(abs(point[2] - 512) for point in points)
    assert (8, band, code) in points
    assert set(results) == {5e-12, 10e-12}
    for result in results.values():
        assert len(result["transfer_db"]) == 3
        assert result["peak_db"] == max(result["transfer_db"])
        # far above the bandwidth the loop passes little of the reference
        assert result["transfer_db"][2] < -6


def test_balance_points_land_on_the_target():
    tuning = parameters().tuning
    points = model_bench.balance_points(tuning, 25.0)
    assert {n for n, _, _ in points} == set(model_bench.DIVIDES)
    for n, band, code in points:
        assert tuning.frequency(band, code, 25.0) == pytest.approx(n * model.F_REF, rel=0.002)
        assert model_bench.RAIL_MARGIN <= code < model.CODES - model_bench.RAIL_MARGIN


def test_balance_points_refuse_a_tuning_out_of_reach():
    tuning = dataclasses.replace(parameters().tuning, f_zero=0.5e9)
    with pytest.raises(MeasureError):
        model_bench.balance_points(tuning, 25.0)


def forced(searched, worse):
    return {"searched_band": searched, "worse": worse, "better": worse + 1, "locked": 1, "lock_us": 6.0}


def test_worse_band_misses_names_each_start_that_searched_elsewhere():
    results = {"n6_-40c_worse": forced(7, 7), "n8_125c_worse": forced(9, 8), "n10_-40c_worse": forced(-1, 12), "n9_125c_worse": forced(15, -1)}
    assert model_bench.worse_band_misses(results) == ["n10_-40c_worse", "n8_125c_worse"]
    assert model_bench.unbracketed(results) == ["n9_125c_worse"]
    assert model_bench.worse_band_misses({"n6_-40c_worse": forced(7, 7)}) == []


def test_worse_band_misses_refuses_no_starts():
    with pytest.raises(MeasureError):
        model_bench.worse_band_misses({})
    with pytest.raises(KeyError):
        model_bench.worse_band_misses({"n6": {"locked": 1}})


def test_every_divide_runs_its_starts_and_ramp():
    cases = [model_bench.divide_cases(n) for n in model_bench.DIVIDES]
    assert [case["n"] for case in cases] == [6, 7, 8, 9, 10]
    assert all(case["hold_updates"] == 100 for case in cases)
    assert all(case["ramp"] for case in cases)
    assert sum(len(case["cold_start"]) for case in cases) == 40
    assert sum(len(case["worse_band"]) for case in cases) == 10
    names = [start["name"] for case in cases for start in case["cold_start"] + case["worse_band"]]
    assert len(names) == len(set(names))


def test_longest_run_known_answer_in_either_order():
    decisions = [True, True, False, False, False, True]
    assert model.longest_run(decisions) == 3
    assert model.longest_run(decisions[::-1]) == 3
    assert model.longest_run([False] * 7) == 7
    for garbled in ([], [[True, False], [False, True]]):
        with pytest.raises(model.ModelError):
            model.longest_run(garbled)


def test_longest_runs_take_the_worst_of_starts_ramps_and_cycles():
    starts = {"n6_-40c_0": {"longest_run": 40}, "n6_125c_1": {"longest_run": 90}, "n10_-40c_0": {"longest_run": 12}}
    ramps = {"n6": {"longest_run": 60}, "n10": {"longest_run": 150}}
    cycles = {"n6_band11_code44": {"longest_run": 4}, "n10_band9_code980": {"longest_run": 21}}
    expected = {"n6": 90, "n10": 150}
    assert model_bench.longest_runs(starts, ramps, cycles) == expected
    reversed_starts = dict(reversed(list(starts.items())))
    assert model_bench.longest_runs(reversed_starts, dict(reversed(list(ramps.items()))), cycles) == expected
    assert list(model_bench.longest_runs(starts, ramps, cycles)) == ["n6", "n10"]
    with pytest.raises(MeasureError):
        model_bench.longest_runs({}, {}, {})
    with pytest.raises(KeyError):
        model_bench.longest_runs({"n6_-40c_0": {"lock_us": 4.0}}, ramps, cycles)


def test_runs_hook_counts_runs_at_the_final_step_and_gear_ups_in_lock():
    from types import SimpleNamespace

    from tayra import model_cocotb

    def sample(step, early, locked=0):
        return SimpleNamespace(gain_step=step, early=early, locked=locked)

    runs = model_cocotb.Runs()
    # a run of 5 at step 3 is not at the final step, then 3 late and 4 early at the final step, then a gear-up in lock
    for item in [sample(3, True)] * 5 + [sample(4, False)] * 3 + [sample(4, True, 1)] * 4 + [sample(2, True, 1), sample(3, False, 1)]:
        runs(item)
    assert runs.longest == 4
    assert runs.gear_ups == 1

    # a gear-up before the claim is not counted
    runs = model_cocotb.Runs()
    for item in [sample(4, True), sample(2, True), sample(4, False, 1)]:
        runs(item)
    assert (runs.longest, runs.gear_ups) == (1, 0)


def test_watched_plant_counts_each_rise_at_its_nearest_edge():
    from tayra import model_cocotb

    # the reference jumps 5 ps either way at every edge, so the error crosses zero at every update
    # and a period that starts at its edge would hold two rises, then none
    tuning = model.Tuning.local(8 * model.F_REF, 512, 1e6)
    p = model.Parameters(tuning, 2e17, 2e17, 400e-12, 0.0, 0.1, 0.0)
    plant = model_cocotb.WatchedPlant(p, 8, 25.0, 2e-12, reference=lambda index: 5e-12 if index % 2 else -5e-12)
    plant.update(0, 512, False)
    plant.watching = True
    for _ in range(20):
        plant.update(0, 512, False)
    assert plant.errors == pytest.approx([-8e-12, 2e-12] * 10, abs=1e-18)
    assert plant.rises == [1] * 20

    # a feedback 2 % slow with the pump off slips, and the edge where it wraps gets no rise
    slow = model_cocotb.WatchedPlant(dataclasses.replace(p, tuning=model.Tuning.local(0.98 * 8 * model.F_REF, 512, 1e6)), 8, 25.0, 0.0)
    slow.watching = True
    for _ in range(100):
        slow.update(0, 512, False)
    assert 0 in slow.rises
    assert max(abs(error) for error in slow.errors) > 31e-12
    stopped = model_cocotb.WatchedPlant(p, 8, 25.0, 0.0)
    stopped.update(0, 512, False)
    assert stopped.errors == [] and stopped.rises == []
